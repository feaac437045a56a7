* rimtrip_clocks
* phc: comparators evaluate while high; trk: the sampler tracks while high
* eq: first-stage outputs shorted while high, from phc's fall into the track phase
.subckt rimtrip_clocks vdd vss clk phc trk trk_b eq

* input buffer
xib clkb clk vdd vss sg13g2_inv_2
xibb clki clkb vdd vss sg13g2_inv_2

* non-overlapping pair
* Each nor waits for the other phase's output. phc waits for trk through dlygate4sd2_1: the switch
* has opened and held has taken its pedestal when the comparators decide, and a decision at 10 mV
* still reaches d before clk falls at ss, 1.08 V and 85 C. trk waits for phc through buf_1 alone, so
* held has nearly the whole low phase to settle; phcd, one delay gate after phc, starts eq's end.
xnc nc clkb trkd vdd vss sg13g2_nor2_2
xnt nt clki phcb vdd vss sg13g2_nor2_1
xdb phcb phc vdd vss sg13g2_buf_1
xdc phcd phc vdd vss sg13g2_dlygate4sd1_1
xdt trkd trk vdd vss sg13g2_dlygate4sd2_1

* drivers
* phc carries seven slices' clk wiring, the top segment's and 31 clock pins, about 1 pF with the
* top-level wire; buf_16 from a nor2_2 edges it in about 0.4 ns at ss (20 to 80 %, delay table).
* Two buf_16 halve the edge without moving phc's delay, but the converter's shift flatness at ff,
* read from held at phc's midpoint, then rose from 0.036 to 0.053 LSB.
xbc phc nc vdd vss sg13g2_buf_16
xbt trk nt vdd vss sg13g2_buf_4
* trk_b drives the sampler's 72u thick pull-down
xit trk_b trk vdd vss sg13g2_inv_8

* equalizing pulse
* eq is low while phc is high and rises only once phc itself has fallen, so it never shorts the
* first stage under a deciding strongarm. It falls two delay gates after phc, inside the track phase
* at every corner, or at the latest when clk rises at 300 MS/s. Its fall kicks held through the
* first stage, so it must come while the switch still holds held: with a third delay gate it fell
* as clk rose at ss, and the extracted slice lost its decisions at 10 mV in the decision testbench.
xde1 eqd1 phcd vdd vss sg13g2_dlygate4sd3_1
xde2 eqd2 eqd1 vdd vss sg13g2_dlygate4sd3_1
xie eqd_b eqd2 vdd vss sg13g2_inv_1
xne ne phc clki eqd_b vdd vss sg13g2_nor3_2
* eq carries the slices' eq wiring and 31 inverter inputs, about 0.35 pF; buf_16 takes it to the
* supply for 0.7 to 1.2 ns a cycle at every corner
xbe eq ne vdd vss sg13g2_buf_16

* wire estimates
xwc phc vss cparasitic c=100f
xwt trk vss cparasitic c=20f
xwtb trk_b vss cparasitic c=20f
xwe eq vss cparasitic c=90f
.ends rimtrip_clocks
