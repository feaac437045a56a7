rimtrip comparator offset at tap 1

.param period={1/fclk}
.param center={refn+(refp-refn)/32}
.param shift=0
.param boost={2*vdd}
.csparam half={vdd/2}
.csparam nominal={refn+(refp-refn)/32}

* The non-overlapping pair of rimtrip_clocks has no operating point at ss and -40 C without gmin
* stepping, so the operating point starts there, with 1 pS on every node.
.option rshunt=1e12 noopiter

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
* The slice's clk is phc from rimtrip_clocks, so eq reaches it with the converter's timing. The loads
* are half of the rest of the phc and eq routes and their comparators, and the driver supply keeps
* the clocks out of the comparators' energy.
vclock clock_source 0 pulse(0 {vdd} 1n 100p 100p {period/2-100p} {period})
xclock1 clock_buffer clock_source vdd_driver 0 sg13g2_buf_2
xclock2 clock_input clock_buffer vdd_driver 0 sg13g2_buf_8
xclocks vdd_driver 0 clock_input clk trk trk_b eq rimtrip_clocks
xclock_load clk 0 cparasitic c=120f
xeq_load eq 0 cparasitic c=40f

* sampler
* The switch opens about 0.2 ns before clk rises and closes 0.1 to 0.3 ns after it falls, so held floats
* through the evaluation. The dummy takes back the switch charge and leaves held within 1 mV of the source.
vtrack track 0 pulse({boost} 0 1n 50p 50p {period/2+400p} {period})
vtrack_b track_b 0 pulse(0 {boost} 1n 50p 50p {period/2+400p} {period})
vheld held_source 0 {center+shift}
xsource held_source sampled 0 rppd w=1u l=1.5u b=0
xswitch sampled track held 0 sg13_hv_nmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xdummy held track_b held 0 sg13_hv_nmos w=2.3u l=0.45u ng=1 as=0.782p ad=0.782p ps=5.28u pd=5.28u
* rest of the held node, 4/31 of 1.4 pF with the four comparators
xheld_load held 0 cparasitic c=25f

xdut vdd 0 clk eq held bottom top q1 q2 q3 q4 rimtrip_slice

* next stage and route, 100 um at 0.1 fF/um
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
save clk q1 held xdut.tap1

* centre the search on the simulated tap 1
op
let centre = v(xdut.tap1) - nominal
set centre = "$&centre"
setplot const

* bisection on the held source over 51.2 mV, one clock cycle a trial
let low = $centre - 0.0256
let high = $centre + 0.0256
let seen_low = 0
let seen_high = 0
let difference_low = 0
let difference_high = 0
let step = 0
while step < 10
  let middle = (low + high) / 2
  alterparam shift = $&middle
  reset
  tran 10p 4.25n 0 40p
  meas tran decided find v(q1) at=4.2n
  meas tran held_edge find v(held) when v(clk)=$&half rise=1
  meas tran tap_edge find v(xdut.tap1) when v(clk)=$&half rise=1
  let difference = held_edge - tap_edge
  if decided > half
    let high = middle
    let difference_high = difference
    let seen_high = 1
  else
    let low = middle
    let difference_low = difference
    let seen_low = 1
  end
  let step = step + 1
end

* a trip outside the search range leaves one side unseen
if seen_low * seen_high = 0
  echo "error: comparator 1 did not trip within 25 mV of tap 1"
  quit 1
end
let offset_mv = (difference_low + difference_high) / 2 * 1000
echo "offset_mv = $&offset_mv"
.endc
.end
