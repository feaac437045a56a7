rimtrip sampler pedestal over the input span

.param period={1/fclk}
.param warmup=30
.param dwell=5
.csparam period={1/fclk}
.csparam warmup={warmup}
.csparam dwell={dwell}
.csparam half={vdd/2}

* The pump's nodes have no path to ground but leakage, so at ss and -40 C the operating point fails
* and the transient that ngspice falls back to ends in NaN. The pump starts near its running levels,
* and 1 pS on every node gives the rest an operating point.
.option rshunt=1e12 noopiter
.ic v(xdut.vmid)={1.8*vdd} v(xdut.vbst)={2.3*vdd} v(xdut.pa)={1.8*vdd} v(xdut.pb)={vdd}
+ v(xdut.qa)={2.3*vdd} v(xdut.qb)={1.8*vdd} v(xdut.gate)={2.3*vdd} v(xdut.gated)=0 v(q31)=0

* supplies, the sampler on its own
vdd vdd 0 {vdd}
vsampler vdd_sampler 0 {vdd}
vdriver vdd_driver 0 {vdd}

* clocks through the converter's input buffer
vclock clock_source 0 pulse(0 {vdd} {period/2} 50p 50p {period/2-50p} {period})
xclock_buffer clk clock_source vdd_driver 0 sg13g2_buf_4
xclocks vdd 0 clk phc trk trk_b eq rimtrip_clocks
xphc_load phc 0 cparasitic c=195f
xeq_load eq 0 cparasitic c=95f

* input through about 100 Ohm of board and pin, nine levels from 0.52 to 1.00 V
* The first level also covers the pump's warm-up. Each edge comes just after the switch opens.
vinput input_source 0 pwl(0 0.52 {(warmup+1*dwell-0.25)*period} 0.52 {(warmup+1*dwell-0.25)*period+0.5n} 0.58
+ {(warmup+2*dwell-0.25)*period} 0.58 {(warmup+2*dwell-0.25)*period+0.5n} 0.64
+ {(warmup+3*dwell-0.25)*period} 0.64 {(warmup+3*dwell-0.25)*period+0.5n} 0.70
+ {(warmup+4*dwell-0.25)*period} 0.70 {(warmup+4*dwell-0.25)*period+0.5n} 0.76
+ {(warmup+5*dwell-0.25)*period} 0.76 {(warmup+5*dwell-0.25)*period+0.5n} 0.82
+ {(warmup+6*dwell-0.25)*period} 0.82 {(warmup+6*dwell-0.25)*period+0.5n} 0.88
+ {(warmup+7*dwell-0.25)*period} 0.88 {(warmup+7*dwell-0.25)*period+0.5n} 0.94
+ {(warmup+8*dwell-0.25)*period} 0.94 {(warmup+8*dwell-0.25)*period+0.5n} 1.00)
xsource input_source vin 0 rppd w=5u l=0.5u b=0

* sampler with the input selected, ramp parked mid-span
xdut vdd_sampler 0 vin ramp held 0 trk trk_b rimtrip_sampler
vramp ramp 0 0.76

* ladder from refn to refp, 32 units
vrefn refn_source 0 {refn}
vrefp refp_source 0 {refp}
xrefn refn_source tap0 0 rppd w=20u l=0.5u b=0
xrefp refp_source tap32 0 rppd w=20u l=0.5u b=0
xunit1 tap0 tap1 0 rppd w=6u l=0.9u b=0
xunit2 tap1 tap2 0 rppd w=6u l=0.9u b=0
xunit3 tap2 tap3 0 rppd w=6u l=0.9u b=0
xunit4 tap3 tap4 0 rppd w=6u l=0.9u b=0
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
xunit32 tap31 tap32 0 rppd w=6u l=0.9u b=0

* first stages of comparators 1 to 30, four to a bias generator
xbias_res1 vdd bias1 0 rppd w=0.5u l=30u b=5
xbias_res2 vdd bias2 0 rppd w=0.5u l=30u b=5
xbias_res3 vdd bias3 0 rppd w=0.5u l=30u b=5
xbias_res4 vdd bias4 0 rppd w=0.5u l=30u b=5
xbias_res5 vdd bias5 0 rppd w=0.5u l=30u b=5
xbias_res6 vdd bias6 0 rppd w=0.5u l=30u b=5
xbias_res7 vdd bias7 0 rppd w=0.5u l=30u b=5
xbias_res8 vdd bias8 0 rppd w=0.5u l=30u b=5
xbias_diode1 bias1 bias1 0 0 sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xbias_diode2 bias2 bias2 0 0 sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xbias_diode3 bias3 bias3 0 0 sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xbias_diode4 bias4 bias4 0 0 sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xbias_diode5 bias5 bias5 0 0 sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xbias_diode6 bias6 bias6 0 0 sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xbias_diode7 bias7 bias7 0 0 sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xbias_diode8 bias8 bias8 0 0 sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xinput1 vdd 0 held tap1 pre_p1 pre_n1 bias1 rimtrip_comparator_input
xinput2 vdd 0 held tap2 pre_p2 pre_n2 bias1 rimtrip_comparator_input
xinput3 vdd 0 held tap3 pre_p3 pre_n3 bias1 rimtrip_comparator_input
xinput4 vdd 0 held tap4 pre_p4 pre_n4 bias1 rimtrip_comparator_input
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
xinput29 vdd 0 held tap29 pre_p29 pre_n29 bias8 rimtrip_comparator_input
xinput30 vdd 0 held tap30 pre_p30 pre_n30 bias8 rimtrip_comparator_input
* comparator 31 whole, which also brings in the comparator's netlist where the first stage is defined
xcomp31 vdd 0 phc eq held tap31 q31 bias8 rimtrip_comparator
xroute31 q31 0 cparasitic c=10f

* held wire, 114 fF outside the slices and 4 fF in each of seven
xheld_wire held 0 cparasitic c=142f

.control
save held vin trk trk_b i(vsampler) @n.xdut.xmsw.nsg13_hv_nmos[gds] @n.xdut.xmin.nsg13_hv_nmos[gds]
+ @n.xdut.xmip.nsg13_lv_pmos[gds] xdut.vbst xdut.vmid xdut.pa xdut.pb xdut.qa xdut.qb xdut.pump
+ xdut.pump_b xdut.gate xdut.gated xdut.gate_pull xdut.gated_pull xdut.pull xdut.pulld
+ xdut.kick xdut.kick_b xdut.clampa xdut.mx xdut.sel_b xdut.sel_lo xdut.sel_hi vdd_sampler
+ ramp
let levels = 9
let stop_time = (warmup + levels * dwell) * period
tran 20p $&stop_time

* every figure below stays unprinted unless the run reached its end
let ended = time[length(time) - 1] ge 0.999 * stop_time
let valid = ended

* pedestal at each level, from two hold phases before its last
* held is read 50 ps before trk rises, found in each cycle, where the dummy has settled, and the switch's
* conductance late in the track phase. A fixed instant does not serve: at ff trk rises 0.40 ns after clk
* falls, before the 0.5 ns at which held was once read.
let inputs = vector(levels)
let pedestals = vector(levels)
let r_on_max = 0
let r_on_read = 1
let k = 0
while k lt levels
  let last = warmup + (k + 1) * dwell - 1
  let readings = vector(2)
  let j = 0
  while j lt 2
    let cycle_start = (last - j) * period
    let trk_rise = 1e30
    meas tran trk_rise when v(trk)=$&half rise=1 from=$&cycle_start
    let valid = valid and (trk_rise lt cycle_start + period)
    let hold_time = trk_rise - 50e-12
    let track_time = (last - j - 1 + 0.48) * period
    let held_hold = 1e30
    let input = 1e30
    meas tran held_hold find v(held) at=$&hold_time
    meas tran input find v(vin) at=$&hold_time
    let valid = valid and (abs(held_hold) lt 1e29) and (abs(input) lt 1e29)
    let readings[j] = (held_hold - input) * 1000
    let inputs[k] = input
    let j = j + 1
  end

  * a level whose two readings differ has not settled
  let valid = valid and (abs(readings[0] - readings[1]) lt 0.2)
  let pedestals[k] = mean(readings)

  let switch_g = -1
  let mux_n_g = -1
  let mux_p_g = -1
  meas tran switch_g find @n.xdut.xmsw.nsg13_hv_nmos[gds] at=$&track_time
  meas tran mux_n_g find @n.xdut.xmin.nsg13_hv_nmos[gds] at=$&track_time
  meas tran mux_p_g find @n.xdut.xmip.nsg13_lv_pmos[gds] at=$&track_time
  if (switch_g gt 0) and (mux_n_g + mux_p_g gt 0)
    let r_on = 1 / switch_g + 1 / (mux_n_g + mux_p_g)
    let r_on_max = max(r_on_max, r_on)
  else
    let r_on_read = 0
  end
  let pedestal = pedestals[k]
  echo "level $&k: input $&input V, pedestal $&pedestal mV"
  let k = k + 1
end

* slope between neighbouring levels
let slopes = vector(levels - 1)
let k = 0
while k lt levels - 1
  let slopes[k] = (pedestals[k + 1] - pedestals[k]) / (inputs[k + 1] - inputs[k])
  let k = k + 1
end
let bend = vecmax(slopes) - vecmin(slopes)
let pedestal_low = pedestals[0]
let pedestal_high = pedestals[levels - 1]
let slope = (pedestal_high - pedestal_low) / (inputs[levels - 1] - inputs[0])
if valid
  echo "pedestal_bend_mv_per_v = $&bend"
  echo "pedestal_low_mv = $&pedestal_low"
  echo "pedestal_high_mv = $&pedestal_high"
  echo "pedestal_slope_mv_per_v = $&slope"
end
if valid and r_on_read
  echo "r_on_max_ohm = $&r_on_max"
end

* boosted level and supply current over the last level
let window_start = stop_time - dwell * period
let vbst_level = 1e30
let vbst_low = 1e30
let supply = 1e30
meas tran vbst_level avg v(xdut.vbst) from=$&window_start to=$&stop_time
meas tran vbst_low min v(xdut.vbst) from=$&window_start to=$&stop_time
meas tran supply avg i(vsampler) from=$&window_start to=$&stop_time
let supply_ua = -supply * 1e6
if ended and (abs(vbst_level) lt 1e29) and (abs(vbst_low) lt 1e29) and (abs(supply) lt 1e29)
  echo "vbst_v = $&vbst_level"
  echo "vbst_min_v = $&vbst_low"
  echo "supply_ua = $&supply_ua"
end

* largest voltage across an oxide after the warm-up, from each device's gate to its other terminals
* One line a device, in the netlist's order; a new device needs its own line.
let ground = 0 * v(held)
let running = time ge warmup * period
let thick = 0
foreach terminal v(ramp) v(xdut.mx) ground
  let thick = max(thick, vecmax(running * abs(v(xdut.sel_hi) - $terminal)))
end
foreach terminal v(vin) v(xdut.mx) ground
  let thick = max(thick, vecmax(running * abs(v(xdut.sel_lo) - $terminal)))
end
foreach terminal v(xdut.sel_lo)
  let thick = max(thick, vecmax(running * abs(ground - $terminal)))
end
foreach terminal v(xdut.sel_hi) ground
  let thick = max(thick, vecmax(running * abs(v(xdut.sel_b) - $terminal)))
end
foreach terminal v(xdut.sel_lo) v(xdut.vbst)
  let thick = max(thick, vecmax(running * abs(v(xdut.sel_hi) - $terminal)))
end
foreach terminal v(xdut.sel_hi) v(xdut.vbst)
  let thick = max(thick, vecmax(running * abs(v(xdut.sel_lo) - $terminal)))
end
foreach terminal v(xdut.vbst)
  let thick = max(thick, vecmax(running * abs(v(xdut.clampa) - $terminal)))
end
foreach terminal v(xdut.clampa)
  let thick = max(thick, vecmax(running * abs(v(vdd_sampler) - $terminal)))
end
foreach terminal v(xdut.gate) v(xdut.gate_pull) v(xdut.vbst)
  let thick = max(thick, vecmax(running * abs(v(vdd_sampler) - $terminal)))
end
foreach terminal v(xdut.gate) ground
  let thick = max(thick, vecmax(running * abs(v(trk_b) - $terminal)))
end
foreach terminal v(xdut.gated) v(xdut.gated_pull) v(xdut.vbst)
  let thick = max(thick, vecmax(running * abs(v(vdd_sampler) - $terminal)))
end
foreach terminal v(xdut.gated) ground
  let thick = max(thick, vecmax(running * abs(v(trk) - $terminal)))
end
foreach terminal v(xdut.mx) v(held) ground
  let thick = max(thick, vecmax(running * abs(v(xdut.gate) - $terminal)))
end
foreach terminal v(held) ground
  let thick = max(thick, vecmax(running * abs(v(xdut.gated) - $terminal)))
end
let thin = 0
foreach terminal v(ramp) v(xdut.mx) v(vdd_sampler)
  let thin = max(thin, vecmax(running * abs(v(xdut.sel_b) - $terminal)))
end
foreach terminal v(vin) v(xdut.mx) v(vdd_sampler)
  let thin = max(thin, vecmax(running * abs(ground - $terminal)))
end
foreach terminal v(xdut.sel_b) v(vdd_sampler)
  let thin = max(thin, vecmax(running * abs(ground - $terminal)))
end
foreach terminal v(xdut.pump_b) v(vdd_sampler) ground
  let thin = max(thin, vecmax(running * abs(v(trk) - $terminal)))
end
foreach terminal v(xdut.pump) v(vdd_sampler) ground
  let thin = max(thin, vecmax(running * abs(v(xdut.pump_b) - $terminal)))
end
foreach terminal v(vdd_sampler) v(xdut.pa)
  let thin = max(thin, vecmax(running * abs(v(xdut.pb) - $terminal)))
end
foreach terminal v(vdd_sampler) v(xdut.pb)
  let thin = max(thin, vecmax(running * abs(v(xdut.pa) - $terminal)))
end
foreach terminal v(xdut.pa) v(xdut.vmid)
  let thin = max(thin, vecmax(running * abs(v(xdut.pb) - $terminal)))
end
foreach terminal v(xdut.pb) v(xdut.vmid)
  let thin = max(thin, vecmax(running * abs(v(xdut.pa) - $terminal)))
end
foreach terminal v(xdut.vmid) v(xdut.qa)
  let thin = max(thin, vecmax(running * abs(v(xdut.qb) - $terminal)))
end
foreach terminal v(xdut.vmid) v(xdut.qb)
  let thin = max(thin, vecmax(running * abs(v(xdut.qa) - $terminal)))
end
foreach terminal v(xdut.qa) v(xdut.vbst)
  let thin = max(thin, vecmax(running * abs(v(xdut.qb) - $terminal)))
end
foreach terminal v(xdut.qb) v(xdut.vbst)
  let thin = max(thin, vecmax(running * abs(v(xdut.qa) - $terminal)))
end
foreach terminal v(xdut.kick_b) v(vdd_sampler) ground
  let thin = max(thin, vecmax(running * abs(v(trk) - $terminal)))
end
foreach terminal v(xdut.kick) v(vdd_sampler) ground
  let thin = max(thin, vecmax(running * abs(v(trk_b) - $terminal)))
end
foreach terminal v(xdut.pull) v(xdut.vbst)
  let thin = max(thin, vecmax(running * abs(v(xdut.qa) - $terminal)))
end
foreach terminal v(xdut.pulld) v(xdut.vbst)
  let thin = max(thin, vecmax(running * abs(v(xdut.qb) - $terminal)))
end
foreach terminal v(xdut.gate_pull) v(xdut.vbst)
  let thin = max(thin, vecmax(running * abs(v(xdut.pull) - $terminal)))
end
foreach terminal v(xdut.gated_pull) v(xdut.vbst)
  let thin = max(thin, vecmax(running * abs(v(xdut.pulld) - $terminal)))
end
if ended
  echo "oxide_thick_max_v = $&thick"
  echo "oxide_thin_max_v = $&thin"
end
.endc
.end
