.subckt rimtrip_slice vdd vss clk held bottom top q1 q2 q3 q4

* ladder, one unit a tap
* unit: w 6u l 0.9u is 0.15 square, 39 Ohm at 260 Ohm/square plus 12 Ohm of heads, about 50 Ohm, 0.3 mA
xunit1 bottom tap1 vss rppd w=6u l=0.9u b=0
xunit2 tap1 tap2 vss rppd w=6u l=0.9u b=0
xunit3 tap2 tap3 vss rppd w=6u l=0.9u b=0
xunit4 tap3 top vss rppd w=6u l=0.9u b=0

* comparator k on the tap above unit k
xcomp1 vdd vss clk held tap1 q1 rimtrip_comparator
xcomp2 vdd vss clk held tap2 q2 rimtrip_comparator
xcomp3 vdd vss clk held tap3 q3 rimtrip_comparator
xcomp4 vdd vss clk held top q4 rimtrip_comparator

* wire loads, held and clk run about 40 um along the four comparators at 0.1 fF/um, each tap about 10 um
xw_held held vss cparasitic c=4f
xw_clk clk vss cparasitic c=4f
xw_tap1 tap1 vss cparasitic c=1f
xw_tap2 tap2 vss cparasitic c=1f
xw_tap3 tap3 vss cparasitic c=1f

.ends rimtrip_slice
