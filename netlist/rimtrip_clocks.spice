* rimtrip_clocks
* phc: comparators evaluate while high; trk: the sampler tracks while high
* eq: preamplifier outputs shorted while high, from phc's fall into the track phase
.subckt rimtrip_clocks vdd vss clk phc trk trk_b eq

* input buffer
xib clkb clk vdd vss sg13g2_inv_2
xibb clki clkb vdd vss sg13g2_inv_2

* non-overlapping pair
* Each nor waits for the other phase's buffered output, delayed once more. phc waits for trk
* through the longer delay gate, so the switch has opened and its dummy has taken back the channel
* charge before phc rises: with dlygate4sd1 held was still 34 to 50 mV short at phc's rise at tt
* and ff (step testbench). It leaves 1.19 ns from phc's rise to the capture at ss.
xnc nc clkb trkd vdd vss sg13g2_nor2_1
xnt nt clki phcd vdd vss sg13g2_nor2_1
xdc phcd phc vdd vss sg13g2_dlygate4sd1_1
xdt trkd trk vdd vss sg13g2_dlygate4sd3_1

* drivers
* phc drives 31 comparator clock inputs and about 600 um of wire; buf_16 (FO4 51 ps at tt, delay table)
xbc phc nc vdd vss sg13g2_buf_16
xbt trk nt vdd vss sg13g2_buf_4
xit trk_b trk vdd vss sg13g2_inv_4

* equalizing pulse
* eq is low while phc is high and rises only once phc itself has fallen, so it never shorts a
* preamplifier under a deciding strongarm. It falls with the delayed phc, late enough in the track
* phase for held to have come within the preamplifier's linear range, or at the latest when clk
* rises, which leaves the clk to phc delay for the preamplifier at 300 MS/s.
xde1 eqd1 phcd vdd vss sg13g2_dlygate4sd3_1
xde2 eqd2 eqd1 vdd vss sg13g2_dlygate4sd3_1
xde3 eqd3 eqd2 vdd vss sg13g2_dlygate4sd3_1
xie eqd_b eqd3 vdd vss sg13g2_inv_1
xne ne phc clki eqd_b vdd vss sg13g2_nor3_1
* eq drives 31 local inverters (about 3 fF each) and 600 um of wire; buf_8
xbe eq ne vdd vss sg13g2_buf_8

* wire estimates
xwc phc vss cparasitic c=100f
xwt trk vss cparasitic c=20f
xwtb trk_b vss cparasitic c=20f
xwe eq vss cparasitic c=90f
.ends rimtrip_clocks
