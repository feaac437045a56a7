rimtrip trip shift of comparator 1 after a lower sample

.param period={1/fclk}
.param nominal={refn+(refp-refn)/32}
.param shift=0
.param level=0
.param approach=60m
.param edge=100p
.csparam half={vdd/2}
.csparam nominal={refn+(refp-refn)/32}

* supplies
vsupply vdd 0 {vdd}
vdriver vdd_driver 0 {vdd}

* references and the whole ladder, units 1 to 4 in the slice
vrefn refn_source 0 {refn}
vrefp refp_source 0 {refp}
xrefn refn_source bottom 0 rppd w=20u l=0.5u b=0
xrefp refp_source refp 0 rppd w=20u l=0.5u b=0
xunit5 tap4 tap5 0 rppd w=6u l=0.9u b=0
xunit6 tap5 tap6 0 rppd w=6u l=0.9u b=0
xunit7 tap6 tap7 0 rppd w=6u l=0.9u b=0
xunit8 tap7 tap8 0 rppd w=6u l=0.9u b=0
xunit9 tap8 tap9 0 rppd w=6u l=0.9u b=0
xunit10 tap9 tap10 0 rppd w=6u l=0.9u b=0
xunit11 tap10 tap11 0 rppd w=6u l=0.9u b=0
xunit12 tap11 tap12 0 rppd w=6u l=0.9u b=0
xunit13 tap12 tap13 0 rppd w=6u l=0.9u b=0
xunit14 tap13 tap14 0 rppd w=6u l=0.9u b=0
xunit15 tap14 tap15 0 rppd w=6u l=0.9u b=0
xunit16 tap15 tap16 0 rppd w=6u l=0.9u b=0
xunit17 tap16 tap17 0 rppd w=6u l=0.9u b=0
xunit18 tap17 tap18 0 rppd w=6u l=0.9u b=0
xunit19 tap18 tap19 0 rppd w=6u l=0.9u b=0
xunit20 tap19 tap20 0 rppd w=6u l=0.9u b=0
xunit21 tap20 tap21 0 rppd w=6u l=0.9u b=0
xunit22 tap21 tap22 0 rppd w=6u l=0.9u b=0
xunit23 tap22 tap23 0 rppd w=6u l=0.9u b=0
xunit24 tap23 tap24 0 rppd w=6u l=0.9u b=0
xunit25 tap24 tap25 0 rppd w=6u l=0.9u b=0
xunit26 tap25 tap26 0 rppd w=6u l=0.9u b=0
xunit27 tap26 tap27 0 rppd w=6u l=0.9u b=0
xunit28 tap27 tap28 0 rppd w=6u l=0.9u b=0
xunit29 tap28 tap29 0 rppd w=6u l=0.9u b=0
xunit30 tap29 tap30 0 rppd w=6u l=0.9u b=0
xunit31 tap30 tap31 0 rppd w=6u l=0.9u b=0
xunit32 tap31 refp 0 rppd w=6u l=0.9u b=0

* clock through the converter's input buffer
vclock clock_source 0 pulse(0 {vdd} {period/2} 50p 50p {period/2-50p} {period})
xclock_buffer clk clock_source vdd_driver 0 sg13g2_buf_4
xclocks vdd 0 clk phc trk trk_b eq rimtrip_clocks
* the rest of phc and eq: six more slices, the top segment, and the pins of comparators 5 to 28
.include $ROOT/benches/clock_load.spice
xrest vdd 0 phc eq rimtrip_clock_load slices=6.75 comparators=24

* input through about 50 Ohm of board and pin
* One sample at the approach level below the trial level, then the trial itself. The edge ends
* 0.1 ns after clk falls, after the first decision and before trk rises at every corner.
vinput input_source 0 pwl(0 {nominal+shift+level-approach} {period} {nominal+shift+level-approach}
+ {period+edge} {nominal+shift+level})
xsource input_source vin 0 rppd w=4u l=0.5u b=0

* sampler, ramp parked at vdd by its reset switch as while converting
xsampler vdd 0 vin ramp held 0 trk trk_b rimtrip_sampler
xramp_reset ramp 0 vdd vdd sg13_hv_pmos w=80u l=0.45u as=27.2p ad=27.2p ps=160.7u pd=160.7u
xramp_cap ramp 0 cap_cmim w=115.4u l=115.4u
xramp_wire ramp 0 cparasitic c=70f

* lowest slice
xdut vdd 0 phc eq held bottom tap4 q1 q2 q3 q4 rimtrip_slice

* first stages of comparators 5 to 28, four to a bias generator as in the slices
xbias_res2 vdd bias2 0 rppd w=0.5u l=30u b=5
xbias_res3 vdd bias3 0 rppd w=0.5u l=30u b=5
xbias_res4 vdd bias4 0 rppd w=0.5u l=30u b=5
xbias_res5 vdd bias5 0 rppd w=0.5u l=30u b=5
xbias_res6 vdd bias6 0 rppd w=0.5u l=30u b=5
xbias_res7 vdd bias7 0 rppd w=0.5u l=30u b=5
xbias_diode2 bias2 bias2 0 0 sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xbias_diode3 bias3 bias3 0 0 sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xbias_diode4 bias4 bias4 0 0 sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xbias_diode5 bias5 bias5 0 0 sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xbias_diode6 bias6 bias6 0 0 sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xbias_diode7 bias7 bias7 0 0 sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xinput5 vdd 0 held tap5 pre_p5 pre_n5 bias2 rimtrip_comparator_input
xinput6 vdd 0 held tap6 pre_p6 pre_n6 bias2 rimtrip_comparator_input
xinput7 vdd 0 held tap7 pre_p7 pre_n7 bias2 rimtrip_comparator_input
xinput8 vdd 0 held tap8 pre_p8 pre_n8 bias2 rimtrip_comparator_input
xinput9 vdd 0 held tap9 pre_p9 pre_n9 bias3 rimtrip_comparator_input
xinput10 vdd 0 held tap10 pre_p10 pre_n10 bias3 rimtrip_comparator_input
xinput11 vdd 0 held tap11 pre_p11 pre_n11 bias3 rimtrip_comparator_input
xinput12 vdd 0 held tap12 pre_p12 pre_n12 bias3 rimtrip_comparator_input
xinput13 vdd 0 held tap13 pre_p13 pre_n13 bias4 rimtrip_comparator_input
xinput14 vdd 0 held tap14 pre_p14 pre_n14 bias4 rimtrip_comparator_input
xinput15 vdd 0 held tap15 pre_p15 pre_n15 bias4 rimtrip_comparator_input
xinput16 vdd 0 held tap16 pre_p16 pre_n16 bias4 rimtrip_comparator_input
xinput17 vdd 0 held tap17 pre_p17 pre_n17 bias5 rimtrip_comparator_input
xinput18 vdd 0 held tap18 pre_p18 pre_n18 bias5 rimtrip_comparator_input
xinput19 vdd 0 held tap19 pre_p19 pre_n19 bias5 rimtrip_comparator_input
xinput20 vdd 0 held tap20 pre_p20 pre_n20 bias5 rimtrip_comparator_input
xinput21 vdd 0 held tap21 pre_p21 pre_n21 bias6 rimtrip_comparator_input
xinput22 vdd 0 held tap22 pre_p22 pre_n22 bias6 rimtrip_comparator_input
xinput23 vdd 0 held tap23 pre_p23 pre_n23 bias6 rimtrip_comparator_input
xinput24 vdd 0 held tap24 pre_p24 pre_n24 bias6 rimtrip_comparator_input
xinput25 vdd 0 held tap25 pre_p25 pre_n25 bias7 rimtrip_comparator_input
xinput26 vdd 0 held tap26 pre_p26 pre_n26 bias7 rimtrip_comparator_input
xinput27 vdd 0 held tap27 pre_p27 pre_n27 bias7 rimtrip_comparator_input
xinput28 vdd 0 held tap28 pre_p28 pre_n28 bias7 rimtrip_comparator_input

* top segment, whole comparators 29 to 31 as in the converter
* They also bring in the comparator's netlist, where the first stage above is defined.
xbias_res8 vdd bias8 0 rppd w=0.5u l=30u b=5
xbias_diode8 bias8 bias8 0 0 sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xcomp29 vdd 0 phc eq held tap29 q29 bias8 rimtrip_comparator
xcomp30 vdd 0 phc eq held tap30 q30 bias8 rimtrip_comparator
xcomp31 vdd 0 phc eq held tap31 q31 bias8 rimtrip_comparator

* wire estimates of the converter outside the slice
xheld_wire held 0 cparasitic c=114f
xbias_wire2 bias2 0 cparasitic c=4f
xbias_wire3 bias3 0 cparasitic c=4f
xbias_wire4 bias4 0 cparasitic c=4f
xbias_wire5 bias5 0 cparasitic c=4f
xbias_wire6 bias6 0 cparasitic c=4f
xbias_wire7 bias7 0 cparasitic c=4f
xbias_wire8 bias8 0 cparasitic c=3f

* next stage and route, 100 um at 0.1 fF/um
xnext1 d1 q1 vdd_driver 0 sg13g2_buf_1
xnext2 d2 q2 vdd_driver 0 sg13g2_buf_1
xnext3 d3 q3 vdd_driver 0 sg13g2_buf_1
xnext4 d4 q4 vdd_driver 0 sg13g2_buf_1
xnext29 d29 q29 vdd_driver 0 sg13g2_buf_1
xnext30 d30 q30 vdd_driver 0 sg13g2_buf_1
xnext31 d31 q31 vdd_driver 0 sg13g2_buf_1
xroute1 q1 0 cparasitic c=10f
xroute2 q2 0 cparasitic c=10f
xroute3 q3 0 cparasitic c=10f
xroute4 q4 0 cparasitic c=10f
xroute29 q29 0 cparasitic c=10f
xroute30 q30 0 cparasitic c=10f
xroute31 q31 0 cparasitic c=10f

* operating point in the track phase
* The pump starts near its running level, because its own start-up takes 60 cycles. Its nodes and
* the gate drivers float in DC, so they are set as in the track phase, and every node gets a
* 1 TOhm shunt (1 pA). Without these, and without going straight to gmin stepping, the operating
* point fails at ss and -40 C and ngspice starts the pump from 0.3 V.
.option rshunt=1e12 noopiter
.ic v(xsampler.vmid)={1.8*vdd} v(xsampler.vbst)={2.3*vdd} v(xsampler.pa)={1.8*vdd} v(xsampler.pb)={vdd}
+ v(xsampler.qa)={2.3*vdd} v(xsampler.qb)={1.8*vdd} v(xsampler.gate)={2.3*vdd} v(xsampler.gated)=0
+ v(q1)=0 v(q2)=0 v(q3)=0 v(q4)=0 v(q29)=0 v(q30)=0 v(q31)=0

.control
save clk phc q1 held xdut.tap1

* centre on the simulated tap 1
op
let centre = v(xdut.tap1) - nominal
set centre = "$&centre"
alterparam shift = $centre
setplot const

* bisection on the trial level over 25.6 mV, after a sample 60 mV and then 15 mV lower
* Each trial is two cycles from the operating point, the approach sample and the trial, and the
* decision is read where the logic captures it. A decision at neither rail voids the history.
compose approaches values 0.06 0.015
let trip_far_mv = 0
let trip_near_mv = 0
let found_far = 0
let found_near = 0
let history = 0
while history lt 2
  let approach = approaches[history]
  alterparam approach = $&approach
  let low = -0.0128
  let high = 0.0128
  let seen_low = 0
  let seen_high = 0
  let clean = 1
  let difference_low = 0
  let difference_high = 0
  let step = 0
  while step lt 10
    let middle = (low + high) / 2
    alterparam level = $&middle
    reset
    tran 20p 10.2n
    let read_time = -1
    let sampled = -1
    meas tran read_time when v(clk)=$&half fall=2
    meas tran sampled when v(phc)=$&half rise=2
    let decided = half
    let held_edge = 0
    let tap_edge = 0
    if read_time gt 0
      meas tran decided find v(q1) at=$&read_time
    end
    if sampled gt 0
      meas tran held_edge find v(held) at=$&sampled
      meas tran tap_edge find v(xdut.tap1) at=$&sampled
    else
      let clean = 0
    end
    let difference = held_edge - tap_edge
    if decided gt 1.6 * half
      let high = middle
      let difference_high = difference
      let seen_high = 1
    else
      if decided lt 0.4 * half
        let low = middle
        let difference_low = difference
        let seen_low = 1
      else
        let clean = 0
      end
    end
    let step = step + 1
  end
  let trip = (difference_low + difference_high) / 2 * 1000
  let found = seen_low * seen_high * clean
  if history eq 0
    let trip_far_mv = trip
    let found_far = found
  else
    let trip_near_mv = trip
    let found_near = found
  end
  let history = history + 1
end

* a trip outside the search range, or a lost decision, prints nothing under its name
let trip_shift_mv = trip_far_mv - trip_near_mv
if found_far gt 0
  echo "trip_far_mv = $&trip_far_mv"
end
if found_near gt 0
  echo "trip_near_mv = $&trip_near_mv"
end
if found_far * found_near gt 0
  echo "trip_shift_mv = $&trip_shift_mv"
end
.endc
.end
