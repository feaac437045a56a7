* rimtrip front end of the offset and decision testbenches
* The lowest slice with the other 28 ladder units above it, clocked from a pin through sg13g2_buf_8 and
* rimtrip_clocks, with phc and eq loaded as the converter loads them (rimtrip_clock_load, which each
* deck includes), held sampled by rimtrip_sampler from vin, and each q driving the logic's first gate.
* A deck that includes this file drives input_source itself.

* supplies
* Every block but the slice runs from vdd_driver, so the slice's supply current is its own.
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

* clock through the converter's pin and rimtrip_clocks
vclock clock_source 0 pulse(0 {vdd} {period/2} 50p 50p {period/2-50p} {period})
xclock_buffer clock_pin clock_source vdd_driver 0 sg13g2_buf_8
xclocks vdd_driver 0 clock_pin phc trk trk_b eq rimtrip_clocks

* the rest of the converter on phc and eq: six more slices, the top segment and 27 comparators
xrest vdd_driver 0 phc eq rimtrip_clock_load slices=6.75 comparators=27

xsource input_source vin 0 rppd w=4u l=0.5u b=0

* sampler, ramp parked at vdd by its reset switch as while converting
xsampler vdd_driver 0 vin ramp held 0 trk trk_b rimtrip_sampler
xramp_reset ramp 0 vdd_driver vdd_driver sg13_hv_pmos w=80u l=0.45u as=27.2p ad=27.2p ps=160.7u pd=160.7u
xramp_cap ramp 0 cap_cmim w=115.4u l=115.4u
xramp_wire ramp 0 cparasitic c=70f

* the rest of held
* 27 first stages, each near its least capacitance (about 18 fF) with held far below its tap, six
* slices' drawn held wiring (71.6 fF each) and the converter's held wire (90 fF)
xheld_rest held 0 cparasitic c=1.01p

xdut vdd 0 phc eq held bottom top q1 q2 q3 q4 rimtrip_slice

* next stage and route, 100 um at 0.1 fF/um
xnext1 d1 q1 vdd_driver 0 sg13g2_buf_1
xnext2 d2 q2 vdd_driver 0 sg13g2_buf_1
xnext3 d3 q3 vdd_driver 0 sg13g2_buf_1
xnext4 d4 q4 vdd_driver 0 sg13g2_buf_1
xroute1 q1 0 cparasitic c=10f
xroute2 q2 0 cparasitic c=10f
xroute3 q3 0 cparasitic c=10f
xroute4 q4 0 cparasitic c=10f

* operating point in the track phase
* The pump starts near its running level and its floating nodes are set as in the track phase, with
* a 1 TOhm shunt on every node, or the operating point fails at ss and -40 C.
.option rshunt=1e12 noopiter
.ic v(xsampler.vmid)={1.8*vdd} v(xsampler.vbst)={2.3*vdd} v(xsampler.pa)={1.8*vdd} v(xsampler.pb)={vdd}
+ v(xsampler.qa)={2.3*vdd} v(xsampler.qb)={1.8*vdd} v(xsampler.gate)={2.3*vdd} v(xsampler.gated)=0
+ v(q1)=0 v(q2)=0 v(q3)=0 v(q4)=0
