* rimtrip_sampler
* junction areas: as = ad = w * 0.34u, ps = pd = 2 * (w + 0.34u) for one finger
* trk is high while the held node tracks; trk_b is its complement
.subckt rimtrip_sampler vdd vss vin ramp held sel_ramp trk trk_b

* mux select
xisel sel_b sel_ramp vdd vss sg13g2_inv_1

* static mux, never switched per sample
* w 30u: 2.5 kOhm worst at 0.6 V, ss -40 C (switch table, pmos 75 kOhm um at L 0.13u)
xmrn ramp sel_ramp mx vss sg13_lv_nmos w=30u l=0.13u as=10.2p ad=10.2p ps=60.7u pd=60.7u
xmrp ramp sel_b mx vdd sg13_lv_pmos w=30u l=0.13u as=10.2p ad=10.2p ps=60.7u pd=60.7u
xmin vin sel_b mx vss sg13_lv_nmos w=30u l=0.13u as=10.2p ad=10.2p ps=60.7u pd=60.7u
xmip vin sel_ramp mx vdd sg13_lv_pmos w=30u l=0.13u as=10.2p ad=10.2p ps=60.7u pd=60.7u

* fixed boosted level, about 2 vdd
* A cross-coupled doubler pumps vbst from its own buffers of the track clock. No node of it ever touches the
* signal, so the sampler draws no charge in proportion to the ramp voltage.
xipa pump_b trk vdd vss sg13g2_inv_4
xipb pump pump_b vdd vss sg13g2_inv_4
xcfa pa pump cap_cmim w=25.8u l=25.8u
xcfb pb pump_b cap_cmim w=25.8u l=25.8u
xmpa vdd pb pa vss sg13_hv_nmos w=4u l=0.45u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmpb vdd pa pb vss sg13_hv_nmos w=4u l=0.45u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmoa pa pb vbst vbst sg13_hv_pmos w=6u l=0.45u as=2.04p ad=2.04p ps=12.7u pd=12.7u
xmob pb pa vbst vbst sg13_hv_pmos w=6u l=0.45u as=2.04p ad=2.04p ps=12.7u pd=12.7u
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
* w 12u: 200 to 610 Ohm from 0.5 to 1.0 V at ss -40 C with the gate at 2 vdd (switch table)
xmsw mx gate held vss sg13_hv_nmos w=12u l=0.45u as=4.08p ad=4.08p ps=24.7u pd=24.7u
* half-size dummy takes back the channel charge that the switch leaves on held
xmdum held gated held vss sg13_hv_nmos w=6u l=0.45u as=2.04p ad=2.04p ps=12.7u pd=12.7u

* wire estimates
xwmx mx vss cparasitic c=20f
xwg gate vss cparasitic c=5f
.ends rimtrip_sampler
