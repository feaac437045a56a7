* rimtrip_clocks
* phc: comparators evaluate while high; trk: the sampler tracks while high
* eq: preamplifier outputs shorted while high, from phc's fall into the track phase
.subckt rimtrip_clocks vdd vss clk phc trk trk_b eq

* input buffer
xib clkb clk vdd vss sg13g2_inv_2
xibb clki clkb vdd vss sg13g2_inv_2

* non-overlapping pair
* Each nor waits for the other phase's buffered output, delayed once more. phc waits for trk through
* dlygate4sd3_1, so that the sampler's switch and its dummy have settled held before the comparators
* decide (with dlygate4sd1_1, held was still 30 to 50 mV below its settled level when phc rose at tt and ff).
xnc nc clkb trkd vdd vss sg13g2_nor2_1
xnt nt clki phcd vdd vss sg13g2_nor2_1
xdc phcd phc vdd vss sg13g2_dlygate4sd1_1
xdt trkd trk vdd vss sg13g2_dlygate4sd3_1

* drivers
* phc drives 31 comparator clock inputs and about 600 um of wire; buf_16 (FO4 51 ps at tt, delay table)
xbc phc nc vdd vss sg13g2_buf_16
xbt trk nt vdd vss sg13g2_buf_4
* trk_b drives the sampler's 72u thick pull-down
xit trk_b trk vdd vss sg13g2_inv_8

* equalizing pulse
* eq is low while phc is high and rises only once phc itself has fallen, so it never shorts a
* preamplifier under a deciding strongarm. It falls two delay gates after phc, inside the track phase
* at every corner, or at the latest when clk rises at 300 MS/s. Its fall kicks held through the
* preamplifiers, so it must come while the switch still holds held: with a third delay gate it fell
* as clk rose at ss, and the extracted slice lost its decisions at 10 mV in the decision testbench.
xde1 eqd1 phcd vdd vss sg13g2_dlygate4sd3_1
xde2 eqd2 eqd1 vdd vss sg13g2_dlygate4sd3_1
xie eqd_b eqd2 vdd vss sg13g2_inv_1
xne ne phc clki eqd_b vdd vss sg13g2_nor3_1
* eq drives 31 local inverters (about 3 fF each) and 600 um of wire; buf_8
xbe eq ne vdd vss sg13g2_buf_8

* wire estimates
xwc phc vss cparasitic c=100f
xwt trk vss cparasitic c=20f
xwtb trk_b vss cparasitic c=20f
xwe eq vss cparasitic c=90f
.ends rimtrip_clocks
