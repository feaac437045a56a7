* rimtrip_clock_load: phc and eq of the converter beyond what a testbench simulates
* slices counts drawn slices' clk and eq wiring, with the top segment as three quarters of one, and
* comparators counts clock and eq pins. A pin is the strongarm tail and its four reset gates on phc,
* and on eq the devices of an inv_1 whose output drives one switch gate (about 4 fF) and 14 fF of wire.
.subckt rimtrip_clock_load vdd vss phc eq slices=6.75 comparators=27
xphc_wire phc vss cparasitic c={slices*71.2e-15}
xeq_wire eq vss cparasitic c={slices*20.0e-15}
xtails vss phc vss vss sg13_lv_nmos w=4u l=0.13u ng=2 m={comparators} as=1.36p ad=0.76p ps=9.36u pd=4.76u
xresets vdd phc vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m={4*comparators} as=0.204p ad=0.204p ps=1.88u pd=1.88u
xinverters_n eq_b eq vss vss sg13_lv_nmos w=0.74u l=0.13u ng=1 m={comparators} as=0.2516p ad=0.2516p ps=2.16u pd=2.16u
xinverters_p eq_b eq vdd vdd sg13_lv_pmos w=1.12u l=0.13u ng=1 m={comparators} as=0.3808p ad=0.3808p ps=2.92u pd=2.92u
xswitches eq_b vss cparasitic c={comparators*18e-15}
.ends rimtrip_clock_load
