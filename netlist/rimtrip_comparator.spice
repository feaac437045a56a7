.subckt rimtrip_comparator vdd vss clk inp inn q

* input pair, separate instances so that each gets its own mismatch draw
* pair: L 1u puts vth at 0.30 V at ss -40 C (0.33 V at 0.2 V source bias, threshold table), 0.2 V under tap 1
* pair: W 5u gives 5 um2, 2.5 mV pair sigma at 3.9 mV um a device; Cgg 7 fF/um2 at L 1u (gm/ID table) keeps it near 35 fF
xinp outer_p inp tail vss sg13_lv_nmos w=5u l=1u ng=2 as=1.7p ad=0.95p ps=11.36u pd=5.76u
xinn outer_n inn tail vss sg13_lv_nmos w=5u l=1u ng=2 as=1.7p ad=0.95p ps=11.36u pd=5.76u

* tail: minimum L, 185 uA/um at vgs 0.97 V at ss (gm/ID table, gm/ID 4), so 4u pulls the tail node to ground within 0.1 ns
xtail tail clk vss vss sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u

* regeneration
* latch nmos: minimum L, ft 146 GHz at gm/ID 8 at ss (gm/ID table); 1.5u gives about 0.6 mS against 10 fF an output
xlatch_np out_p out_n outer_p vss sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
xlatch_nn out_n out_p outer_n vss sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
* latch pmos: minimum L, 20 uA/um at gm/ID 8 at ss (gm/ID table), 1.5u restores the winning output to vdd
xlatch_pp out_p out_n vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
xlatch_pn out_n out_p vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u

* precharge of outputs and outer nodes while clk is low
* reset: near-minimum switch, recharges its node well within the 2.5 ns reset phase and keeps the clk load small
xreset_op out_p clk vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xreset_on out_n clk vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xreset_xp outer_p clk vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xreset_xn outer_n clk vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u

* sr latch, holds the decision through reset
* the fed-back input goes on A, next to the output, because it arrives last
xset q qb out_p vdd vss sg13g2_nand2_1
xclear qb q out_n vdd vss sg13g2_nand2_1

* wire loads, about 10 um of metal 1 and 2 at 0.1 fF/um for outputs and latch nets, 5 um for the rest
xw_out_p out_p vss cparasitic c=1f
xw_out_n out_n vss cparasitic c=1f
xw_outer_p outer_p vss cparasitic c=0.5f
xw_outer_n outer_n vss cparasitic c=0.5f
xw_tail tail vss cparasitic c=0.5f
xw_q q vss cparasitic c=1f
xw_qb qb vss cparasitic c=1f

.ends rimtrip_comparator
