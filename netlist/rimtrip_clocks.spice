* rimtrip_clocks
* phc: comparators evaluate while high; trk: the sampler tracks while high
.subckt rimtrip_clocks vdd vss clk phc trk trk_b

* input buffer
xib clkb clk vdd vss sg13g2_inv_2
xibb clki clkb vdd vss sg13g2_inv_2

* non-overlapping pair
* Each nor waits for the other phase's buffered output, delayed once more, so the sampler's
* level shifter (about 150 ps) also finishes before phc rises.
xnc nc clkb trkd vdd vss sg13g2_nor2_1
xnt nt clki phcd vdd vss sg13g2_nor2_1
xdc phcd phc vdd vss sg13g2_dlygate4sd1_1
xdt trkd trk vdd vss sg13g2_dlygate4sd1_1

* drivers
* phc drives 31 comparator clock inputs and about 600 um of wire; buf_16 (FO4 51 ps at tt, delay table)
xbc phc nc vdd vss sg13g2_buf_16
xbt trk nt vdd vss sg13g2_buf_4
xit trk_b trk vdd vss sg13g2_inv_4

* wire estimates
xwc phc vss cparasitic c=100f
xwt trk vss cparasitic c=20f
xwtb trk_b vss cparasitic c=20f
.ends rimtrip_clocks
