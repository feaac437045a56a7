rimtrip sampler charge pump start-up from 0 V

.param period={1/fclk}
.param supply_rise=50n
.param clock_start=100n
.csparam period={1/fclk}
.csparam clock_start={clock_start}
.csparam vdd={vdd}

* At reltol 1e-3 the deck stopped with "Timestep too small" at ss once the switch's gate pull-down was
* widened to 72 um (940 ns, at xclocks.clkb), so it runs at 1e-4, 4.2 to 4.7 CPU minutes a corner.
.options reltol=1e-4

* supplies from 0 V
vsupply vdd 0 pwl(0 0 {supply_rise} {vdd})
vdriver vdd_driver 0 pwl(0 0 {supply_rise} {vdd})

* clock driver, idle low until clock_start
vclock clock_source 0 pulse(0 {vdd} {clock_start} 50p 50p {period/2-50p} {period})
xclock_buffer clk clock_source vdd_driver 0 sg13g2_buf_4
xclocks vdd 0 clk phc trk trk_b eq rimtrip_clocks
* 31 comparator clock inputs, 6.3 fF each at tt from the charge of one clock edge
xphc_load phc 0 cparasitic c=195f
* 31 local eq inverters, about 3 fF each
xeq_load eq 0 cparasitic c=95f

* input at mid-span through about 100 Ohm of board and pin
vinput input_source 0 pwl(0 0 {supply_rise} 0.76)
xinput_source input_source vin 0 rppd w=5u l=0.5u b=0

* ramp held at vdd by its reset switch, as after the logic's reset, with the 20 pF ramp capacitor
xramp_reset vdd ramp 0 rppd w=5u l=0.5u b=0
xramp_cap1 ramp 0 cap_cmim w=40.8u l=40.8u
xramp_cap2 ramp 0 cap_cmim w=40.8u l=40.8u
xramp_cap3 ramp 0 cap_cmim w=40.8u l=40.8u
xramp_cap4 ramp 0 cap_cmim w=40.8u l=40.8u
xramp_cap5 ramp 0 cap_cmim w=40.8u l=40.8u
xramp_cap6 ramp 0 cap_cmim w=40.8u l=40.8u
xramp_cap7 ramp 0 cap_cmim w=40.8u l=40.8u
xramp_cap8 ramp 0 cap_cmim w=40.8u l=40.8u

* input selected by the logic
xselect sel_ramp 0 vdd_driver 0 sg13g2_buf_1

xdut vdd 0 vin ramp held sel_ramp trk trk_b rimtrip_sampler

* The held node's load is a fixed capacitor, the largest that the heldcap bench finds over the span at
* tt with the extracted slices (1.5 pF). vbst does not carry it, only the switch does.
xheld_load held 0 cparasitic c=1.5p

.control
save xdut.vbst
let stop_time = 1.5u
tran 0.1n $&stop_time uic

* final level and drift over the last two windows of 20 cycles
let window = 20 * period
let final_start = stop_time - window
let drift_start = stop_time - 2 * window
meas tran vbst_end avg v(xdut.vbst) from=$&final_start to=$&stop_time
meas tran vbst_before avg v(xdut.vbst) from=$&drift_start to=$&final_start

* last time point outside the 5 % band after the clock starts
let vbst = v(xdut.vbst)
let outside = abs(vbst - vbst_end) gt (0.05 * vbst_end)
let last_outside = vecmax(time * outside)
let settle_ns = (last_outside - clock_start) * 1e9
let drift_pct = abs(vbst_end - vbst_before) / vbst_end * 100
let vbst_final_v = vbst_end
echo "vbst_final_v = $&vbst_final_v"
echo "vbst_drift_pct = $&drift_pct"

* A pump that stalls also settles, so a final level under 1.95 vdd is a failed start. The running tripler
* ends at 2.27 vdd or more at every corner. A loaded doubler ends at 1.73 to 1.81 vdd, and a tripler
* whose charging devices are thick oxide stalls at 1.89 vdd at ss and -40 C.
* A level still outside the band or drifting in the last 40 cycles has not settled within the run.
* Either way settle_ns is left unprinted and the row fails.
if vbst_final_v < 1.95 * vdd
  echo "vbst stalled at $&vbst_final_v V"
else
  if last_outside > drift_start
    echo "vbst is outside its band in the last 40 cycles"
  else
    if drift_pct > 1
      echo "vbst still drifts by $&drift_pct % a window"
    else
      echo "settle_ns = $&settle_ns"
    end
  end
end
.endc
.end
