rimtrip comparator offset at tap 1

.param period={1/fclk}
.param center={refn+(refp-refn)/32}
.param shift=0
.csparam half={vdd/2}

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
vheld held_source 0 {center+shift}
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
save q1 held xdut.tap1

* bisection on the held input, two clock cycles a trial so that the tail node
* starts the deciding cycle from its periodic level rather than from the operating point
let low = -0.064
let high = 0.256
let seen_low = 0
let seen_high = 0
let difference_low = 0
let difference_high = 0
let step = 0
while step < 13
  let middle = (low + high) / 2
  alterparam shift = $&middle
  reset
  tran 10p 8.45n
  meas tran decided find v(q1) at=8.4n
  meas tran held_edge find v(held) at=5.9n
  meas tran tap_edge find v(xdut.tap1) at=5.9n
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
  echo "error: comparator 1 did not trip between -64 and 256 mV from tap 1"
  quit 1
end
let offset_mv = (difference_low + difference_high) / 2 * 1000
echo "offset_mv = $&offset_mv"
.endc
.end
