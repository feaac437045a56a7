rimtrip decision time at tap 1

.param period={1/fclk}
.param lsb={(refp-refn)/32}
.param center={refn+lsb}
.param shift=0
.param overdrive=0
.csparam half={vdd/2}
.csparam period={1/fclk}
.csparam nominal={refn+(refp-refn)/32}

* supplies
vsupply vdd 0 {vdd}
vdriver vdd_driver 0 {vdd}

* references
vrefn refn_source 0 {refn}
vrefp refp_source 0 {refp}
xrefn refn_source bottom 0 rppd w=20u l=0.5u b=0
xrefp refp_source ladder28 0 rppd w=20u l=0.5u b=0

* ladder above the slice
xunit5 top ladder5 0 rppd w=6u l=0.9u b=0
xunit6 ladder5 ladder6 0 rppd w=6u l=0.9u b=0
xunit7 ladder6 ladder7 0 rppd w=6u l=0.9u b=0
xunit8 ladder7 ladder8 0 rppd w=6u l=0.9u b=0
xunit9 ladder8 ladder9 0 rppd w=6u l=0.9u b=0
xunit10 ladder9 ladder10 0 rppd w=6u l=0.9u b=0
xunit11 ladder10 ladder11 0 rppd w=6u l=0.9u b=0
xunit12 ladder11 ladder12 0 rppd w=6u l=0.9u b=0
xunit13 ladder12 ladder13 0 rppd w=6u l=0.9u b=0
xunit14 ladder13 ladder14 0 rppd w=6u l=0.9u b=0
xunit15 ladder14 ladder15 0 rppd w=6u l=0.9u b=0
xunit16 ladder15 ladder16 0 rppd w=6u l=0.9u b=0
xunit17 ladder16 ladder17 0 rppd w=6u l=0.9u b=0
xunit18 ladder17 ladder18 0 rppd w=6u l=0.9u b=0
xunit19 ladder18 ladder19 0 rppd w=6u l=0.9u b=0
xunit20 ladder19 ladder20 0 rppd w=6u l=0.9u b=0
xunit21 ladder20 ladder21 0 rppd w=6u l=0.9u b=0
xunit22 ladder21 ladder22 0 rppd w=6u l=0.9u b=0
xunit23 ladder22 ladder23 0 rppd w=6u l=0.9u b=0
xunit24 ladder23 ladder24 0 rppd w=6u l=0.9u b=0
xunit25 ladder24 ladder25 0 rppd w=6u l=0.9u b=0
xunit26 ladder25 ladder26 0 rppd w=6u l=0.9u b=0
xunit27 ladder26 ladder27 0 rppd w=6u l=0.9u b=0
xunit28 ladder27 ladder28 0 rppd w=6u l=0.9u b=0

* clock driver
vclock clock_source 0 pulse(0 {vdd} 1n 100p 100p {period/2-100p} {period})
xclock1 clock_buffer clock_source vdd_driver 0 sg13g2_buf_2
xclock2 clk clock_buffer vdd_driver 0 sg13g2_buf_8
xclock_load clk 0 cparasitic c=300f

* held input through the sampler resistance
vheld held_source 0 pulse({center+shift+overdrive} {center+shift-overdrive} {1n+0.75*period} 50p 50p {period-50p} {2*period})
xsampler held_source held 0 rppd w=1u l=3.6u b=0
xheld_load held 0 cparasitic c=40f

xdut vdd 0 clk held bottom top q1 q2 q3 q4 rimtrip_slice

* next stage and route to the logic, 100 um at 0.1 fF/um
xnext1 d1 q1 vdd_driver 0 sg13g2_buf_1
xnext2 d2 q2 vdd_driver 0 sg13g2_buf_1
xnext3 d3 q3 vdd_driver 0 sg13g2_buf_1
xnext4 d4 q4 vdd_driver 0 sg13g2_buf_1
xroute1 q1 0 cparasitic c=10f
xroute2 q2 0 cparasitic c=10f
xroute3 q3 0 cparasitic c=10f
xroute4 q4 0 cparasitic c=10f

.ic v(q1)=0 v(q2)=0 v(q3)=0 v(q4)=0

.control
save clk q1 xdut.tap1 vsupply#branch

* centre the input on the simulated tap 1
op
let shift = v(xdut.tap1) - nominal
alterparam shift = $&shift

* 10 mV overdrive on alternate cycles, so q1 flips every cycle
alterparam overdrive = 10m
reset
tran 10p 21n
meas tran rise_10 trig v(clk) val=$&half rise=3 targ v(q1) val=$&half rise=2
meas tran fall_10 trig v(clk) val=$&half rise=4 targ v(q1) val=$&half fall=2
let start = 1n + 2 * period - 0.25n
let stop = start + 2 * period
meas tran charge integ vsupply#branch from=$&start to=$&stop

* 200 mV overdrive, fastest decision
alterparam overdrive = 200m
reset
tran 10p 21n
meas tran rise_200 trig v(clk) val=$&half rise=3 targ v(q1) val=$&half rise=2
meas tran fall_200 trig v(clk) val=$&half rise=4 targ v(q1) val=$&half fall=2

let decision = rise_10
if fall_10 > rise_10
  let decision = fall_10
end
let fastest = rise_200
if fall_200 < rise_200
  let fastest = fall_200
end

* four comparators, two decisions each
let decision_ns = decision * 1e9
let decision_min_ns = fastest * 1e9
let comparator_fj = -charge * 2 * half / 8 * 1e15
echo "decision_ns = $&decision_ns"
echo "decision_min_ns = $&decision_min_ns"
echo "comparator_fj = $&comparator_fj"
.endc
.end
