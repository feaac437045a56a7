.subckt rimtrip_comparator_input vdd vss inp inn pre_p pre_n bias

* first stage
* pair: L 2u for vth 0.28 V at ss -40 C (0.30 V at 0.2 V source bias, threshold table), so at tap 1 the tail
* keeps 0.14 V; W 4u runs 1.2 uA/um at gm/ID 17 (gm/ID table, ss, L 2u); 8 um2 gives 1.5 mV pair sigma
xpre_inp pre_n inp pre_tail vss sg13_lv_nmos w=4u l=2u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
xpre_inn pre_p inn pre_tail vss sg13_lv_nmos w=4u l=2u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
* tail: 1.5 times the bias diode, 9.3/12.8/16.8 uA at ss/tt/ff; L 1u as the diode, 3.1 uA/um at ss
* saturates near 0.13 V (gm/ID 15, gm/ID table, ss, L 1u)
xpre_tail pre_tail bias vss vss sg13_lv_nmos w=3u l=1u ng=2 as=1.02p ad=0.57p ps=7.36u pd=3.76u
* load: rppd, 50 kOhm, gain 3.2 to 3.4; a pair matches to 0.4 % where rhigh of the same value gives 3 %,
* and it tracks the bias resistor, which holds the gain over the corners
xpre_load_p vdd pre_p vss rppd w=0.5u l=24u b=3
xpre_load_n vdd pre_n vss rppd w=0.5u l=24u b=3

* wire loads
xw_pre_p pre_p vss cparasitic c=1f
xw_pre_n pre_n vss cparasitic c=1f
xw_pre_tail pre_tail vss cparasitic c=0.5f
.ends rimtrip_comparator_input

.subckt rimtrip_comparator vdd vss clk inp inn q bias

* first stage, a subcircuit of its own so the model bench can load held with it alone
xinput vdd vss inp inn pre_p pre_n bias rimtrip_comparator_input

* second stage, keeps the strongarm kick off the first stage
* pair: 1 um2 for 5 mV pair sigma, 1.5 mV at the input after the first stage; W 1u keeps its cgd, the
* path of the kick, near 0.3 fF; 1.6 uA/um at ss is gm/ID 19 (gm/ID table, ss, L 1u)
xamp_inp amp_n pre_p amp_tail vss sg13_lv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xamp_inn amp_p pre_n amp_tail vss sg13_lv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* tail: half the bias diode, 3.1/4.3/5.6 uA at ss/tt/ff
xamp_tail amp_tail bias vss vss sg13_lv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* load: rhigh, 55 kOhm at tt, gain 1.1 to 2; 1u wide for 1.2 % matching; 7 fF on the node gives 0.37 ns at tt
xamp_load_p vdd amp_p vss rhigh w=1u l=18u b=1
xamp_load_n vdd amp_n vss rhigh w=1u l=18u b=1

* strongarm
* input pair: L 0.26u, vth 0.39 V at ss (threshold table) under a 1.0 to 1.2 V input level; 0.39 um2 is
* 7 mV pair sigma, 1 mV at the input after both stages, and small enough to keep the kick off held
xinp outer_p amp_p tail vss sg13_lv_nmos w=1.5u l=0.26u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
xinn outer_n amp_n tail vss sg13_lv_nmos w=1.5u l=0.26u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
* tail: minimum L, 185 uA/um at gm/ID 4 (gm/ID table, ss, L 0.13u) pulls the tail node down within 0.1 ns
xtail tail clk vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* latch nmos: 0.52 um2 so its mismatch adds under 1 mV at the input; ft 33 GHz at gm/ID 8 (gm/ID table, ss, L 0.26u)
xlatch_np out_p out_n outer_p vss sg13_lv_nmos w=2u l=0.26u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xlatch_nn out_n out_p outer_n vss sg13_lv_nmos w=2u l=0.26u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* latch pmos: minimum L, 20 uA/um at gm/ID 8 (gm/ID table, ss, L 0.13u) restores the winning output
xlatch_pp out_p out_n vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xlatch_pn out_n out_p vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* reset: 2.2 to 2.6 kOhm um near vdd (switch table, pmos L 0.13u, tt), so 0.6u recharges its node
* well within the 2.5 ns reset phase
xreset_op out_p clk vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xreset_on out_n clk vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xreset_xp outer_p clk vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xreset_xn outer_n clk vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u

* sr latch
* The fed-back input goes on A, next to the output, because it arrives last.
xset q qb out_p vdd vss sg13g2_nand2_1
xclear qb q out_n vdd vss sg13g2_nand2_1

* wire loads, about 10 um at 0.1 fF/um, 5 um on the inner strongarm nodes
xw_amp_p amp_p vss cparasitic c=1f
xw_amp_n amp_n vss cparasitic c=1f
xw_amp_tail amp_tail vss cparasitic c=0.5f
xw_out_p out_p vss cparasitic c=1f
xw_out_n out_n vss cparasitic c=1f
xw_outer_p outer_p vss cparasitic c=0.5f
xw_outer_n outer_n vss cparasitic c=0.5f
xw_tail tail vss cparasitic c=0.5f
xw_q q vss cparasitic c=1f
xw_qb qb vss cparasitic c=1f

.ends rimtrip_comparator
