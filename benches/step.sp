rimtrip full-scale step at tap 1

.param period={1/fclk}
.param nominal={refn+(refp-refn)/32}
.param shift=0
.param overdrive=7.5m
.param edge=100p
.param lead={period/2+0.5n}
.param calibrate=1
.param centre={nominal+shift}
.param upper={centre+(1-calibrate)*(refp-centre)}
.param lower={centre+(1-calibrate)*(refn-centre)}
.param above={centre+(1-calibrate)*overdrive}
.param below={centre-(1-calibrate)*overdrive}
.csparam half={vdd/2}
.csparam period={1/fclk}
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
* After a second sample at refp, one sample at each level: tap 1 less 7.5 mV, refn, tap 1 plus
* 7.5 mV, refp, three times over. Each edge ends 0.1 ns before the track phase starts.
vinput input_source 0 pwl(0 {upper} {2*period+lead-edge} {upper} {2*period+lead} {below}
+ {3*period+lead-edge} {below} {3*period+lead} {lower} {4*period+lead-edge} {lower}
+ {4*period+lead} {above} {5*period+lead-edge} {above} {5*period+lead} {upper}
+ {6*period+lead-edge} {upper} {6*period+lead} {below} {7*period+lead-edge} {below}
+ {7*period+lead} {lower} {8*period+lead-edge} {lower} {8*period+lead} {above}
+ {9*period+lead-edge} {above} {9*period+lead} {upper} {10*period+lead-edge} {upper}
+ {10*period+lead} {below} {11*period+lead-edge} {below} {11*period+lead} {lower}
+ {12*period+lead-edge} {lower} {12*period+lead} {above})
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
save clk phc trk eq input_source held q1 xdut.tap1 xdut.xcomp1.pre_p xdut.xcomp1.pre_n

* centre on the simulated tap 1
op
let shift = v(xdut.tap1) - nominal
set shift = "$&shift"

* take out the sampler pedestal, with the input at the centre
* Held is read late in the second hold phase, because the pump and the switch's dummy run off their
* operating point in the first. The start of that track phase places the input's edges.
alterparam shift = $shift
reset
let stop = 2 * period + 2n
tran 20p $&stop
meas tran tracking when v(trk)=$&half rise=2
let quiet = tracking - 0.1n
meas tran held_quiet find v(held) at=$&quiet
meas tran tap_quiet find v(xdut.tap1) at=$&quiet
let shift = $shift - (held_quiet - tap_quiet)
set shift = "$&shift"
let lead = quiet - 2 * period
set lead = "$&lead"

* thirteen samples
alterparam shift = $shift
alterparam lead = $lead
alterparam calibrate = 0
reset
let stop = 13 * period + 1.5n
tran 20p $&stop
let stage = v(xdut.xcomp1.pre_p) - v(xdut.xcomp1.pre_n)

* q1 at each falling clock edge against the sample's side of tap 1
* A failed measure leaves its sentinel, which counts as a wrong decision. The track phase ends where
* trk starts to fall, because the switch's gate starts to fall from there on.
compose expected values 1 1 0 0 1 1 0 0 1 1 0 0 1
compose step_down values 0 0 1 0 0 0 1 0 0 0 1 0 0
compose step_up values 0 0 0 0 1 0 0 0 1 0 0 0 1
let decisions = length(expected)
let ending = 1.8 * half
let right = 0
let track_down = 0
let equal_down = 0
let edge_down = 0
let move_down = 0
let left_down = 0
let stage_down = -1000
let track_up = 0
let equal_up = 0
let edge_up = 0
let move_up = 0
let left_up = 0
let stage_up = 1000
let k = 0
while k lt decisions
  let n = k + 1
  let read_time = -1
  let q_read = half
  meas tran read_time when v(clk)=$&half fall=$&n
  meas tran q_read find v(q1) at=$&read_time
  let right = right + expected[k] * (q_read gt 1.6 * half) + (1 - expected[k]) * (q_read lt 0.4 * half)

  if step_down[k] + step_up[k] gt 0
    meas tran opened when v(trk)=$&ending fall=$&n
    meas tran released when v(eq)=$&half fall=$&k
    meas tran sampled when v(phc)=$&half rise=$&n
    meas tran reopened when v(trk)=$&half rise=$&n
    let before = sampled - 0.3n
    let after = sampled + 0.5n
    let settled = reopened - 0.3n
    meas tran held_opened find v(held) at=$&opened
    meas tran input_opened find v(input_source) at=$&opened
    meas tran held_released find v(held) at=$&released
    meas tran input_released find v(input_source) at=$&released
    meas tran held_edge find v(held) at=$&sampled
    meas tran input_edge find v(input_source) at=$&sampled
    meas tran held_top max v(held) from=$&before to=$&after
    meas tran held_bottom min v(held) from=$&before to=$&after
    meas tran stage_edge find stage at=$&sampled
    meas tran stage_settled find stage at=$&settled
    let track_error = (held_opened - input_opened) * 1000
    let equal_error = (held_released - input_released) * 1000
    let edge_error = (held_edge - input_edge) * 1000
    let movement = (held_top - held_bottom) * 1000
    let left = (stage_edge - stage_settled) * 1000
    if step_down[k] gt 0
      if abs(track_error) gt abs(track_down)
        let track_down = track_error
      end
      if abs(equal_error) gt abs(equal_down)
        let equal_down = equal_error
      end
      if abs(edge_error) gt abs(edge_down)
        let edge_down = edge_error
      end
      let move_down = max(move_down, movement)
      if abs(left) gt abs(left_down)
        let left_down = left
      end
      let stage_down = max(stage_down, stage_edge * 1000)
    else
      if abs(track_error) gt abs(track_up)
        let track_up = track_error
      end
      if abs(equal_error) gt abs(equal_up)
        let equal_up = equal_error
      end
      if abs(edge_error) gt abs(edge_up)
        let edge_up = edge_error
      end
      let move_up = max(move_up, movement)
      if abs(left) gt abs(left_up)
        let left_up = left
      end
      let stage_up = min(stage_up, stage_edge * 1000)
    end
  end
  let k = k + 1
end

let step_errors = decisions - right
echo "step_errors = $&step_errors"
echo "step_decisions = $&decisions"
let track_worst = max(abs(track_down), abs(track_up))
echo "held_track_mv = $&track_worst"
echo "held_track_down_mv = $&track_down"
echo "held_eq_down_mv = $&equal_down"
echo "held_edge_down_mv = $&edge_down"
echo "held_move_down_mv = $&move_down"
echo "stage_left_down_mv = $&left_down"
echo "stage_edge_down_mv = $&stage_down"
echo "held_track_up_mv = $&track_up"
echo "held_eq_up_mv = $&equal_up"
echo "held_edge_up_mv = $&edge_up"
echo "held_move_up_mv = $&move_up"
echo "stage_left_up_mv = $&left_up"
echo "stage_edge_up_mv = $&stage_up"
.endc
.end
