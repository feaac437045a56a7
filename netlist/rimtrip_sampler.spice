* rimtrip_sampler
* junction areas: as = ad = w * 0.34u, ps = pd = 2 * (w + 0.34u) for one finger
* trk is high while the held node tracks; trk_b is its complement
.subckt rimtrip_sampler vdd vss vin ramp held sel_ramp trk trk_b

* mux select
xisel sel_b sel_ramp vdd vss sg13g2_inv_1

* static mux, never switched per sample
* Each side pairs a thick-oxide nmos, whose gate sits at vbst while selected, with a thin-oxide pmos.
* The mux does not open per sample, so the pmos adds no charge to held.
* nmos w 20u with its gate at vbst and pmos w 20u: about 85 Ohm together at 1.00 V at ss (sampler deck)
xmrn ramp sel_hi mx vss sg13_hv_nmos w=20u l=0.45u as=6.8p ad=6.8p ps=40.7u pd=40.7u
xmrp ramp sel_b mx vdd sg13_lv_pmos w=20u l=0.13u as=6.8p ad=6.8p ps=40.7u pd=40.7u
xmin vin sel_lo mx vss sg13_hv_nmos w=20u l=0.45u as=6.8p ad=6.8p ps=40.7u pd=40.7u
xmip vin sel_ramp mx vdd sg13_lv_pmos w=20u l=0.13u as=6.8p ad=6.8p ps=40.7u pd=40.7u

* static level shifter for the mux nmos gates
xmsn1 sel_lo sel_ramp vss vss sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmsn2 sel_hi sel_b vss vss sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmsp1 sel_lo sel_hi vbst vbst sg13_hv_pmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmsp2 sel_hi sel_lo vbst vbst sg13_hv_pmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* pump clock
xipa pump_b trk vdd vss sg13g2_inv_8
xipb pump pump_b vdd vss sg13g2_inv_8

* first stage, vdd to vmid near 2 vdd
* Thin oxide because thick oxide does not start at ss and -40 C. The nmos sit in an isolated p-well on
* vdd and the pmos bulks are on vmid, so no oxide sees more than about vdd once running.
* flying capacitors 2 pF: with 1 pF the gate drivers pulled vbst down to 2.37 V at ss (sampler deck)
xcfa pa pump cap_cmim w=36.5u l=36.5u
xcfb pb pump_b cap_cmim w=36.5u l=36.5u
xmpa vdd pb pa vdd sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmpb vdd pa pb vdd sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmoa pa pb vmid vmid sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmob pb pa vmid vmid sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xcm vmid vss cap_cmim w=25.8u l=25.8u

* second stage, vmid to vbst near 3 vdd
* The nmos sit in an isolated p-well on vmid and the pmos bulks are on vbst, so no oxide sees more
* than about vdd once running.
xcfc qa pump cap_cmim w=36.5u l=36.5u
xcfd qb pump_b cap_cmim w=36.5u l=36.5u
xmqa vmid qb qa vmid sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmqb vmid qa qb vmid sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmqc qa qb vbst vbst sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmqd qb qa vbst vbst sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xcr vbst vss cap_cmim w=36.5u l=36.5u

* clamp, vbst to vdd
* Two diode-connected thick pmos, each in its own n-well, hold vbst near 3.0 V at ff and 1.32 V, where
* the tripler would reach 3.4 V. Referred to vdd, the clamp rises with the colder, slower thresholds,
* so it leaves vbst higher at ss. w 32u: 8u still let vbst reach 3.27 V at ff (sampler deck).
xmka clampa clampa vbst vbst sg13_hv_pmos w=32u l=0.45u as=10.9p ad=10.9p ps=64.7u pd=64.7u
xmkb vdd vdd clampa clampa sg13_hv_pmos w=32u l=0.45u as=10.9p ad=10.9p ps=64.7u pd=64.7u

* gate drivers: gate high while trk is high, the dummy's gate is its complement
* Each pull-up is a thin-oxide pmos whose gate swings from vbst down by about vdd through a small
* capacitor of its own, kicked by one inverter from the track clock, so that it turns off as fast as the
* pull-down turns on. The flying nodes of the pump reset it to vbst in the other phase. A thick pmos
* with its gate on vdd takes the rest of the swing, on whenever its source is above about 2 vdd.
* The pull-down is a thick nmos with only vdd on its gate, so it is wide: with 24u the gate fell over
* 0.6 ns at ss, the switch opened late and slowly against the dummy, and the pedestal bent by 21 mV/V.
* The dummy's driver is sized to finish within about 0.5 ns of the switch opening (4u and 8u left held
* 30 to 50 mV off its settled level when phc rose). A dummy driven from the switch's own gate turns on
* while the switch still conducts, and the pedestal then bent by 27 and 52 mV/V at tt and ss.
xipg kick_b trk vdd vss sg13g2_inv_2
xipd kick trk_b vdd vss sg13g2_inv_4
xcpg pull kick_b cap_cmim w=10u l=10u
xcpd pulld kick cap_cmim w=14u l=14u
xmpg pull qa vbst vbst sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmpd pulld qb vbst vbst sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmgp gate_pull pull vbst vbst sg13_lv_pmos w=32u l=0.13u ng=2 as=10.88p ad=6.08p ps=65.36u pd=32.76u
xmgc gate vdd gate_pull vbst sg13_hv_pmos w=64u l=0.45u ng=4 as=16.96p ad=12.16p ps=98.12u pd=65.52u
xmgn gate trk_b vss vss sg13_hv_nmos w=72u l=0.45u ng=4 as=19.08p ad=13.68p ps=110.12u pd=73.52u
xmdp gated_pull pulld vbst vbst sg13_lv_pmos w=16u l=0.13u ng=2 as=5.44p ad=3.04p ps=33.36u pd=16.76u
xmdc gated vdd gated_pull vbst sg13_hv_pmos w=32u l=0.45u ng=2 as=10.88p ad=6.08p ps=65.36u pd=32.76u
xmdn gated trk vss vss sg13_hv_nmos w=12u l=0.45u as=4.08p ad=4.08p ps=24.7u pd=24.7u

* sampling switch, thick-oxide nmos only
* No pmos beside it, because one that turns on part-way along the span bends the pedestal.
* w 20u: about 150 Ohm at 1.00 V with vbst at 2.67 V at ss (sampler deck)
xmsw mx gate held vss sg13_hv_nmos w=20u l=0.45u as=6.8p ad=6.8p ps=40.7u pd=40.7u
* half-size dummy takes back the channel charge that the switch leaves on held
xmdum held gated held vss sg13_hv_nmos w=10u l=0.45u as=3.4p ad=3.4p ps=20.7u pd=20.7u

* wire estimates
xwmx mx vss cparasitic c=20f
xwg gate vss cparasitic c=5f
.ends rimtrip_sampler
