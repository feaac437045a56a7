rimtrip sampler at three input levels

* input levels 0.52, 0.76 and 1.00 V, 40 cycles each, taken through the input side of the mux
.param period={1/fclk}
.csparam period={1/fclk}

* The pump's nodes have no path to ground but leakage, so at ss and -40 C the operating point fails
* and the transient that ngspice falls back to ends in NaN. The pump's nodes start where the running
* pump holds them, and 1 pS on every node gives the rest an operating point, as in the step deck.
.option rshunt=1e12 noopiter
.ic v(xdut.vbst)={1.8*vdd} v(xdut.pa)={1.8*vdd} v(xdut.pb)={vdd} v(xdut.gate)={1.8*vdd}

vdd vdd 0 {vdd}
vdriver vdd_driver 0 {vdd}
vclock clock_source 0 pulse(0 {vdd} {period/2} 50p 50p {period/2-50p} {period})
xclock_buffer clk clock_source vdd_driver 0 sg13g2_buf_4
xclocks vdd 0 clk phc trk trk_b rimtrip_clocks

* source through about 100 Ohm of board and pin
vinput input_source 0 pwl(0 0.52 {40*period} 0.52 {40*period+1n} 0.76 {80*period} 0.76 {80*period+1n} 1.00)
xsource input_source vin 0 rppd w=5u l=0.5u b=0
xdut vdd 0 vin ramp held 0 trk trk_b rimtrip_sampler
vramp ramp 0 0.76

* the comparators' inputs and the held wire, about 1.3 pF
xload held 0 cap_cmim w=29.4u l=29.4u

.control
save held vin phc xdut.gate xdut.vbst xdut.mx @n.xdut.xmsw.nsg13_hv_nmos[gds] @n.xdut.xmswp.nsg13_lv_pmos[gds] @n.xdut.xmin.nsg13_hv_nmos[gds] @n.xdut.xmip.nsg13_lv_pmos[gds]
let stop_time = 120 * period
tran 0.1n $&stop_time

* sample in the last track phase and the last hold phase at each level
let level = 0
foreach cycle 39 79 119
  let track = ($cycle + 0.4) * period
  let hold = ($cycle + 0.9) * period
  meas tran held_track find v(held) at=$&track
  meas tran held_hold find v(held) at=$&hold
  meas tran input find v(vin) at=$&track
  meas tran switch_n find @n.xdut.xmsw.nsg13_hv_nmos[gds] at=$&track
  meas tran switch_p find @n.xdut.xmswp.nsg13_lv_pmos[gds] at=$&track
  meas tran mux_n find @n.xdut.xmin.nsg13_hv_nmos[gds] at=$&track
  meas tran mux_p find @n.xdut.xmip.nsg13_lv_pmos[gds] at=$&track
  let r_switch = 1 / (switch_n + switch_p)
  let r_mux = 1 / (mux_n + mux_p)
  let pedestal = (held_hold - input) * 1000
  let track_error = (held_track - input) * 1000
  echo "level $&level: input $&input V, switch $&r_switch Ohm, mux $&r_mux Ohm, pedestal $&pedestal mV, track error $&track_error mV"
  if level eq 0
    let r_switch_052 = r_switch
    let r_mux_052 = r_mux
    let pedestal_052 = pedestal
  end
  if level eq 1
    let r_switch_076 = r_switch
    let r_mux_076 = r_mux
  end
  if level eq 2
    let r_switch_100 = r_switch
    let r_mux_100 = r_mux
    let pedestal_100 = pedestal
  end
  let level = level + 1
end

let pedestal_slope_pct = (pedestal_100 - pedestal_052) / 480 * 100
let vbst_max_v = vecmax(v(xdut.vbst))
let mx_max_v = vecmax(v(xdut.mx))
let held_max_v = vecmax(v(held))
print r_switch_052 r_switch_076 r_switch_100 r_mux_052 r_mux_076 r_mux_100
print pedestal_slope_pct vbst_max_v mx_max_v held_max_v
.endc
.end
