rimtrip_logic in d_cosim through Icarus Verilog, smoke run

* Run from the folder that holds rimtrip_cosim.vvp. The bit order of the
* input and output lists is the one in the logic reference page.

.options num_threads=1

* stimulus
vclk clk_a 0 pulse(0 1.2 0 50p 50p 2.45n 5n)
vrst rst_a 0 pulse(0 1.2 12n 50p 50p 1u 2u)
vstart start_a 0 pulse(0 1.2 31n 50p 50p 5n 2u)
vtop top_a 0 pulse(0 1.2 20n 50p 50p 60n 2u)

* bridges and tie-offs
* in_low equals in_high because an adc_bridge gives an unknown level between
* them, and a 0-x-1 clock is two rising edges in Verilog
ain [clk_a rst_a start_a top_a] [clk rst_n start top] tobit
.model tobit adc_bridge in_low=0.6 in_high=0.6 rise_delay=50p fall_delay=50p

ahigh one high
.model high d_pullup
alow zero low
.model low d_pulldown

* fast and single high, trim, hist_addr and ramps zero, d[30] pulsed before
* start and every other comparator low
alogic [clk rst_n start one one zero zero zero zero zero zero zero zero zero zero
+ zero zero
+ zero zero zero zero zero zero zero zero zero zero zero zero zero zero zero zero
+ zero zero zero zero zero zero zero zero zero zero zero zero zero zero top]
+ [ramp_reset ramp_on ramp_step ramp_fast sel_ramp busy truncated
+ rt0 rt1 rt2 rt3 c0 c1 c2 c3 c4 p0 p1 p2 p3 p4
+ h0 h1 h2 h3 h4 h5 h6 h7 h8 h9 h10 h11 h12 h13 h14 h15] logic
.model logic d_cosim simulation="ivlng" sim_args=["rimtrip_cosim.vvp"] delay=50p

aout [ramp_reset ramp_on ramp_step busy c0 h0 h3]
+ [ramp_reset_a ramp_on_a ramp_step_a busy_a code0_a hist0_a hist3_a] tovolt
.model tovolt dac_bridge out_low=0 out_high=1.2 t_rise=50p t_fall=50p

.control
tran 50p 600n
meas tran reset_idle find v(ramp_reset_a) at=30n
meas tran release_plain when v(ramp_reset_a)=0.6 fall=1
meas tran end_plain when v(ramp_reset_a)=0.6 rise=1 td=100n
meas tran release_shifted when v(ramp_reset_a)=0.6 fall=2
meas tran step_shifted when v(ramp_step_a)=0.6 rise=1
meas tran busy_rise when v(busy_a)=0.6 rise=1
meas tran busy_fall when v(busy_a)=0.6 fall=1
meas tran ramp_on_end find v(ramp_on_a) at=590n
meas tran code_top find v(code0_a) at=50n
meas tran code_none find v(code0_a) at=150n
meas tran hist_bit0 find v(hist0_a) at=590n
meas tran hist_bit3 find v(hist3_a) at=590n
.endc

.end
