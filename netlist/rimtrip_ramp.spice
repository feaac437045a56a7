* rimtrip_ramp
* junction areas: as = ad = w * 0.34u, ps = pd = 2 * (w + 0.34u) for one finger
.subckt rimtrip_ramp vdd vss refp ramp ramp_on ramp_reset ramp_step ramp_fast trim0 trim1 trim2 trim3

* control buffers
xion on_b ramp_on vdd vss sg13g2_inv_1
xirst rst_b ramp_reset vdd vss sg13g2_inv_2
xifast fast_b ramp_fast vdd vss sg13g2_inv_1
xistep step_b ramp_step vdd vss sg13g2_inv_1
xit0 trim0_b trim0 vdd vss sg13g2_inv_1
xit1 trim1_b trim1 vdd vss sg13g2_inv_1
xit2 trim2_b trim2 vdd vss sg13g2_inv_1
xit3 trim3_b trim3 vdd vss sg13g2_inv_1

* ramp capacitor, 8 x 2.5 pF; top plate on the ramp so the bottom-plate parasitic sits on vss.
* Held joins the ramp in every track phase, and its comparator inputs bulge by up to 0.26 pF in
* mid-span (ff); 20 pF keeps that within 1.5 % of the node's total, so alpha stays flat.
xc1 ramp vss cap_cmim w=40.8u l=40.8u
xc2 ramp vss cap_cmim w=40.8u l=40.8u
xc3 ramp vss cap_cmim w=40.8u l=40.8u
xc4 ramp vss cap_cmim w=40.8u l=40.8u
xc5 ramp vss cap_cmim w=40.8u l=40.8u
xc6 ramp vss cap_cmim w=40.8u l=40.8u
xc7 ramp vss cap_cmim w=40.8u l=40.8u
xc8 ramp vss cap_cmim w=40.8u l=40.8u

* reset to vdd
* thick oxide keeps leakage at ff 85 C near 0.1 nA (0.005 % of the slow ramp current);
* w 80u settles 20 pF from 0.5 V to vdd well inside 32 cycles at ss (about 380 uA saturated)
xmrst ramp rst_b vdd vdd sg13_hv_pmos w=80u l=0.45u as=27.2p ad=27.2p ps=160.7u pd=160.7u

* step capacitor for alpha
* 0.6 pF of 21.5 pF moves the ramp by about 28 mV (2 LSB) when its bottom plate goes to refp.
* Its bottom plate is held by a switch through the whole ramp, so the sink current never flows through it.
xcs ramp stepbot cap_cmim w=20u l=20u
xmsp stepbot step_b refp vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmsn stepbot step_b vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* reference current from refp
* about 4 uA: (1.0 V - 0.35 V) / 165 kOhm; rppd, 636 squares, because rhigh's spread and
* temperature coefficient (1020 to 1700 Ohm/sq, -2300 ppm/K) would double the current's spread
xrref refp dref vss rppd w=0.5u l=318u b=0
* diode legs of the sink's unit device, 3 in fast mode and 15 in slow mode; slow gives a fifth, which
* with weak inversion's lower gate level comes to about a quarter of the fast current
xmref dref dref vss vss sg13_lv_nmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u m=3
xmref2 dslow dref vss vss sg13_lv_nmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u m=12
xmslow dref fast_b dslow vss sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* time-varying sink bias
* During reset the sink gate sits on dhi, which gives about 1.5 times the final current fast and twice
* it slow; after release it settles to dref through rf and cf, so the sink current falls along the same
* curve of time in both ramps. This is the deliberate nonlinearity. At 1.5 times the slow ramp bent
* only 0.38 LSB from a straight line, too little to show what a plain histogram gets wrong. The sink
* runs against the reset switch in reset and while parked (about 34 uA fast, 40 uW), which is the price
* of a prompt start.
* dhi carries 20 uA so that it recharges the filter and sink gates (1.5 pF) within the reset, and rf
* stays on dref through the reset so its own capacitance is recharged too; otherwise the first ramp
* after a long park starts from a different bias than the ones after it.
xrhi refp dhi vss rppd w=0.5u l=68u b=0
xmhi dhi dhi vss vss sg13_lv_nmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u m=10
xmhi2 dhslow dhi vss vss sg13_lv_nmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u m=27
xmhslow dhi fast_b dhslow vss sg13_lv_nmos w=8u l=0.13u as=2.72p ad=2.72p ps=16.7u pd=16.7u
xmpre dhi on_b gsink vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
* rf 400 kOhm and cf 0.5 pF give 200 ns fast; the slow setting adds 1.2 MOhm for 800 ns
xrf dref gmid vss rhigh w=0.5u l=147u
xrf2 gmid gsink vss rhigh w=0.5u l=441u
xmrf gmid ramp_fast gsink vss sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xcf gsink vss cap_cmim w=18.3u l=18.3u

* cascode bias
* 3.8 uA in 3 x 0.4u at L 2u is about 50 times the density of a cascode unit, 5.5 n Ut of sink
* headroom. The reset edge kicks vcas through the cascodes' overlap; 2 pF and the diode's 10 uS
* bring it back within about 20 ns, so every ramp starts from the same bias.
xrcb refp vcas vss rppd w=0.5u l=288u b=0
xmcb vcas vcas vss vss sg13_lv_nmos w=0.4u l=2u as=0.136p ad=0.136p ps=1.48u pd=1.48u m=3
xccb vcas vss cap_cmim w=36.5u l=36.5u

* trim switches on the cascode gates: an nmos pass from vcas and a pull-down
xmt0p cg0 trim0 vcas vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmt0n cg0 trim0_b vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmt1p cg1 trim1 vcas vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmt1n cg1 trim1_b vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmt2p cg2 trim2 vcas vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmt2n cg2 trim2_b vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmt3p cg3 trim3 vcas vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmt3n cg3 trim3_b vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* cascoded sink legs of one unit device, 5 fixed and 1, 2, 4, 8 trimmed, so narrow-width effects cancel;
* 5 to 20 units cover the spread of current over the corners (128 samples at trim 1 at ff, about 11 at ss)
* unit: w 2u L 4u at 0.94 uA fast, gm/ID near 14 (gmid table, L 5u), gm/gds 54;
* cascode L 2u (gm/gds 42) puts the effective Early voltage above 100 V
xms5 s5 gsink vss vss sg13_lv_nmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u m=5
xmc5 ramp vcas s5 vss sg13_lv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u m=5
xms0 s0 gsink vss vss sg13_lv_nmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u m=1
xmc0 ramp cg0 s0 vss sg13_lv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u m=1
xms1 s1 gsink vss vss sg13_lv_nmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u m=2
xmc1 ramp cg1 s1 vss sg13_lv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u m=2
xms2 s2 gsink vss vss sg13_lv_nmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u m=4
xmc2 ramp cg2 s2 vss sg13_lv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u m=4
xms3 s3 gsink vss vss sg13_lv_nmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u m=8
xmc3 ramp cg3 s3 vss sg13_lv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u m=8

* wire estimates
xwr ramp vss cparasitic c=40f
xwg gsink vss cparasitic c=10f
.ends rimtrip_ramp
