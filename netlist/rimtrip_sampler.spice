* rimtrip_sampler
* junction areas: as = ad = w * 0.34u, ps = pd = 2 * (w + 0.34u) for one finger
* trk is high while the held node tracks; trk_b is its complement
.subckt rimtrip_sampler vdd vss vin ramp held sel_ramp trk trk_b

* mux select
xisel sel_b sel_ramp vdd vss sg13g2_inv_1

* static mux, never switched per sample
* Each gate pairs a thick-oxide nmos, whose gate sits at the boosted level while selected, with a
* thin-oxide pmos, so the crossover near 0.7 V stays under 300 Ohm at ss -40 C.
* nmos w 20u: 7 kOhm um at vgs 1.1 V (switch table); pmos w 20u: 14 kOhm um at 0.76 V
xmrn ramp sel_hi mx vss sg13_hv_nmos w=20u l=0.45u as=6.8p ad=6.8p ps=40.7u pd=40.7u
xmrp ramp sel_b mx vdd sg13_lv_pmos w=20u l=0.13u as=6.8p ad=6.8p ps=40.7u pd=40.7u
xmin vin sel_lo mx vss sg13_hv_nmos w=20u l=0.45u as=6.8p ad=6.8p ps=40.7u pd=40.7u
xmip vin sel_ramp mx vdd sg13_lv_pmos w=20u l=0.13u as=6.8p ad=6.8p ps=40.7u pd=40.7u

* static level shifter for the mux nmos gates
xmsn1 sel_lo sel_ramp vss vss sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmsn2 sel_hi sel_b vss vss sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmsp1 sel_lo sel_hi vbst vbst sg13_hv_pmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmsp2 sel_hi sel_lo vbst vbst sg13_hv_pmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* fixed boosted level, about 2 vdd
* A cross-coupled doubler pumps vbst from its own buffers of the track clock. No node of it ever touches the
* signal, so the sampler draws no charge in proportion to the ramp voltage. The pump's devices are thin
* oxide because thick oxide does not start at ss and -40 C; each sees at most vdd between any two of its
* terminals once running (pmos bulks on vbst), only its junctions see 2 vdd.
xipa pump_b trk vdd vss sg13g2_inv_4
xipb pump pump_b vdd vss sg13g2_inv_4
xcfa pa pump cap_cmim w=25.8u l=25.8u
xcfb pb pump_b cap_cmim w=25.8u l=25.8u
xmpa vdd pb pa vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmpb vdd pa pb vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmoa pa pb vbst vbst sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmob pb pa vbst vbst sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xcr vbst vss cap_cmim w=36.5u l=36.5u

* level shifter to vbst
xmln1 la trk vss vss sg13_hv_nmos w=4u l=0.45u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmln2 lb trk_b vss vss sg13_hv_nmos w=4u l=0.45u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmlp1 la lb vbst vbst sg13_hv_pmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmlp2 lb la vbst vbst sg13_hv_pmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* gate drivers: gate high while trk is high, the dummy's gate is its complement
* The pull-downs take the low-voltage clock directly, so the switch opens one inverter after trk
* falls instead of after the slower level shifter; they are twice the pull-ups to win the overlap.
xmgp gate la vbst vbst sg13_hv_pmos w=3u l=0.45u as=1.02p ad=1.02p ps=6.68u pd=6.68u
xmgn gate trk_b vss vss sg13_hv_nmos w=8u l=0.45u as=2.72p ad=2.72p ps=16.7u pd=16.7u
xmdp gated lb vbst vbst sg13_hv_pmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmdn gated trk vss vss sg13_hv_nmos w=4u l=0.45u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* sampling switch, thick oxide at a fixed gate level
* w 20u: 120 to 370 Ohm from 0.5 to 0.9 V at ss -40 C with the gate at 2 vdd (switch table)
xmsw mx gate held vss sg13_hv_nmos w=20u l=0.45u as=6.8p ad=6.8p ps=40.7u pd=40.7u
* thin-oxide pmos beside it for the top of the span, where the boosted nmos weakens at ss
* w 12u: 3.9 kOhm um at 0.9 V, 2.9 kOhm um at 1.0 V (switch table, ss -40 C)
xmswp mx trk_b held vdd sg13_lv_pmos w=12u l=0.13u as=4.08p ad=4.08p ps=24.7u pd=24.7u
* half-size dummies take back the channel charge that the switches leave on held
xmdum held gated held vss sg13_hv_nmos w=10u l=0.45u as=3.4p ad=3.4p ps=20.7u pd=20.7u
xmdump held trk held vdd sg13_lv_pmos w=6u l=0.13u as=2.04p ad=2.04p ps=12.7u pd=12.7u

* wire estimates
xwmx mx vss cparasitic c=20f
xwg gate vss cparasitic c=5f
.ends rimtrip_sampler
