.subckt rimtrip_slice vdd vss clk eq held bottom top q1 q2 q3 q4

* ladder, one unit a tap
* unit: w 6u l 0.9u is 0.15 square, 39 Ohm at 260 Ohm/square plus 12 Ohm of heads, about 50 Ohm, 0.3 mA
xunit1 bottom tap1 vss rppd w=6u l=0.9u b=0
xunit2 tap1 tap2 vss rppd w=6u l=0.9u b=0
xunit3 tap2 tap3 vss rppd w=6u l=0.9u b=0
xunit4 tap3 top vss rppd w=6u l=0.9u b=0

* preamplifier bias
* resistor: rppd, 93 kOhm at tt and within 9 % over the corners, where rhigh moves by 35 to 45 %;
* it carries 6.2/8.5/11.2 uA at ss/tt/ff, 8.4 uA at ss 1.32 V -40 C and 8.7 uA at ff 1.08 V 85 C
* diode: L 1u as the tails, 4.3 uA/um at tt is gm/ID 11 (gm/ID table, tt, L 1u); bias sits at
* 0.45/0.40/0.37 V at ss/tt/ff, so the tails follow (vdd - vgs)/R and are lowest at ss 1.08 V -40 C
xbias_res vdd bias vss rppd w=0.5u l=30u b=5
xbias_diode bias bias vss vss sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* comparator k on the tap above unit k
xcomp1 vdd vss clk eq held tap1 q1 bias rimtrip_comparator
xcomp2 vdd vss clk eq held tap2 q2 bias rimtrip_comparator
xcomp3 vdd vss clk eq held tap3 q3 bias rimtrip_comparator
xcomp4 vdd vss clk eq held top q4 bias rimtrip_comparator

* wire loads
* clk and eq carry the drawn slice's extracted wiring. held, bias and the taps keep their estimates of
* about 40 um at 0.1 fF/um and 10 um a tap, where the drawn slice has 70 fF on held and 117 fF on bias.
xw_held held vss cparasitic c=4f
xw_clk clk vss cparasitic c=71.2f
xw_eq eq vss cparasitic c=20f
xw_bias bias vss cparasitic c=4f
xw_tap1 tap1 vss cparasitic c=1f
xw_tap2 tap2 vss cparasitic c=1f
xw_tap3 tap3 vss cparasitic c=1f

.ends rimtrip_slice
