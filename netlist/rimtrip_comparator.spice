.subckt rimtrip_comparator_input vdd vss inp inn pre_p pre_n bias

* first stage
* pair: L 2u for vth 0.28 V at ss -40 C (0.30 V at 0.2 V source bias, threshold table), so at tap 1 the tail
* keeps 0.14 V; W 3u runs 1.5 uA/um at gm/ID 16 (gm/ID table, ss, L 2u); 6 um2 gives 1.7 mV pair sigma.
* Every input gate loads held, and its capacitance peaks as its comparator turns over, so the array's
* sum bulges by 0.18 to 0.26 pF in mid-span; the area is kept near the offset budget's least.
xpre_inp pre_n inp pre_tail vss sg13_lv_nmos w=3u l=2u ng=2 as=1.02p ad=0.57p ps=7.36u pd=3.76u
xpre_inn pre_p inn pre_tail vss sg13_lv_nmos w=3u l=2u ng=2 as=1.02p ad=0.57p ps=7.36u pd=3.76u
* tail: 1.5 times the bias diode, 9.3/12.8/16.8 uA at ss/tt/ff; L 1u as the diode, 3.1 uA/um at ss
* saturates near 0.13 V (gm/ID 15, gm/ID table, ss, L 1u)
xpre_tail pre_tail bias vss vss sg13_lv_nmos w=3u l=1u ng=2 as=1.02p ad=0.57p ps=7.36u pd=3.76u
* load: rppd, 25 kOhm at tt, gain 1.72 to 1.85; a pair matches to 0.4 % where rhigh of the same value
* gives 3 %, and it tracks the bias resistor, which holds the gain over the corners.
* The whole tail must not drop more than about 0.3 V in it at ff 1.08 V 85 C, or the input device of a
* comparator whose tap lies far below held goes into triode near 1.00 V and its whole gate loads held
* (with 42 kOhm, held's load rose from 0.73 to 2.0 pF over the span at tt). That caps the gain of this
* stage, so the second stage carries more of the offset budget.
xpre_load_p vdd pre_p vss rppd w=0.5u l=14u b=3
xpre_load_n vdd pre_n vss rppd w=0.5u l=14u b=3

* wire loads
xw_pre_p pre_p vss cparasitic c=1f
xw_pre_n pre_n vss cparasitic c=1f
xw_pre_tail pre_tail vss cparasitic c=0.5f
.ends rimtrip_comparator_input

.subckt rimtrip_comparator vdd vss clk eq inp inn q bias

* first stage, a subcircuit of its own so the model bench can load held with it alone
xinput vdd vss inp inn pre_p pre_n bias rimtrip_comparator_input

* second stage, keeps the strongarm kick off the first stage
* pair: 4 um2 for 2.8 mV pair sigma, half the share at the input that 2 um2 had at ff 1.08 V 85 C
* (offset split by stage). Its gates are most of the first stage's load, about 1.5 ns with the loads.
xamp_inp amp_n pre_p amp_tail vss sg13_lv_nmos w=4u l=1u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
xamp_inn amp_p pre_n amp_tail vss sg13_lv_nmos w=4u l=1u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
* tail: as the bias diode, 6.2/8.5/11.2 uA at ss/tt/ff
xamp_tail amp_tail bias vss vss sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* load: rppd, as the bias resistor, so drop and gain follow it over the corners (2.9 at ss, 2.2 at ff
* 1.08 V 85 C); the rhigh loads before fell to a gain of 0.98 there, and the strongarm's mismatch took
* 4.8 mV of the 7 mV offset.
xamp_load_p vdd amp_p vss rppd w=0.5u l=19u b=3
xamp_load_n vdd amp_n vss rppd w=0.5u l=19u b=3

* equalizing switch, first stage only
* The first stage's outputs sit 0.1 to 0.25 V below vdd, where an nmos has no overdrive, so they are
* shorted by a pmos whose gate is the local complement of eq. 2u at l 0.13u is 1.2 to 1.8 kOhm near
* 0.95 V (switch table), under a twentieth of the 50 to 60 kOhm between the loads, and adds 1 fF a node.
* Each stage takes about 1.5 ns to build its gain again after a short (extracted slice, ss), and eq ends
* only 1.6 ns before phc rises there; with the second stage shorted too the offset in operation was 5.35
* mV at ss. The second stage runs on through eq: its input is shorted, so it loses part of its output
* but keeps the rest, and the first stage, which holds most of the last sample, is still cleared.
xeq_inv eq_b eq vdd vss sg13g2_inv_1
xeq_pre pre_p eq_b pre_n vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* strongarm
* input pair: L 0.26u, vth 0.39 V at ss (threshold table) under a 1.0 to 1.2 V input level; 1.04 um2 is
* 4.3 mV pair sigma, about 1 mV at the input after both stages; two stages keep its kick off held
xinp outer_p amp_p tail vss sg13_lv_nmos w=4u l=0.26u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
xinn outer_n amp_n tail vss sg13_lv_nmos w=4u l=0.26u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
* tail: minimum L, 185 uA/um at gm/ID 4 (gm/ID table, ss, L 0.13u) pulls the tail node down within 0.1 ns
* Tail and latch are twice or four times the size that the schematic needs, because the drawn slice adds
* about 20 fF of wire to each latch output: the extracted decision at ss fell from 1.24 to 0.88 ns.
xtail tail clk vss vss sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u

* latch nmos: 1.04 um2 so its mismatch adds under 1 mV at the input; ft 33 GHz at gm/ID 8 (gm/ID table, ss, L 0.26u)
xlatch_np out_p out_n outer_p vss sg13_lv_nmos w=4u l=0.26u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
xlatch_nn out_n out_p outer_n vss sg13_lv_nmos w=4u l=0.26u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
* latch pmos: minimum L, 20 uA/um at gm/ID 8 (gm/ID table, ss, L 0.13u) restores the winning output
xlatch_pp out_p out_n vdd vdd sg13_lv_pmos w=2u l=0.13u ng=2 as=0.68p ad=0.38p ps=4.68u pd=2.38u
xlatch_pn out_n out_p vdd vdd sg13_lv_pmos w=2u l=0.13u ng=2 as=0.68p ad=0.38p ps=4.68u pd=2.38u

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
xw_eq_b eq_b vss cparasitic c=0.5f

.ends rimtrip_comparator
