# Comparator and slice

rimtrip_comparator is an NMOS-input StrongARM latch followed by a NAND SR latch. It evaluates while clk is high and resets while clk is low, and the SR latch holds the decision through the reset phase. q is high when inp is above inn. rimtrip_slice holds four comparators and four rppd ladder units, with comparator k on the tap above unit k, so that seven slices and a top segment of the same units make up the 31 taps.

## Schematic

The input pair (xinp, xinn) shares a tail node that the clocked tail device (xtail) pulls to ground when clk rises. The pair discharges the outer nodes (outer_p, outer_n), the cross-coupled NMOS pair then discharges the outputs (out_p, out_n), and the cross-coupled PMOS pair restores the winning output to vdd. While clk is low, four PMOS switches precharge both outputs and both outer nodes to vdd, so no state survives from one decision to the next inside the StrongARM. out_p falls when inp is above inn.

The SR latch is two sg13g2_nand2_1 gates. out_p sets q and out_n clears it. The fed-back input of each gate is on pin A, next to the output, because it is the last input to arrive. Both outputs are precharged high during reset, so the latch holds.

The slice connects the ladder units in series from bottom to top. Comparator 1 sits on tap1 (top of unit 1) and comparator 4 on top. held goes to every inp, and each tap to its comparator's inn. The bulk terminal of each rppd unit is vss.

| Port | Direction | Function |
|---|---|---|
| vdd, vss | supply | 1.08 to 1.32 V |
| clk | in | evaluate while high, reset while low |
| inp | in | held node |
| inn | in | ladder tap |
| q | out | high when inp is above inn, valid 1.5 ns after the rising edge of clk until the next rising edge |

| Port of rimtrip_slice | Direction | Function |
|---|---|---|
| vdd, vss, clk | | as for the comparator |
| held | in | held node, to every comparator |
| bottom | in | bottom of unit 1 |
| top | in/out | top of unit 4, which is also the tap of comparator 4 |
| q1 to q4 | out | decisions on taps 1 to 4 |

## Sizes

Lengths and thresholds come from the project's gm/ID and threshold tables of the kit's low-voltage devices. Every MOS instance carries its junction areas and perimeters, computed with the kit's own layout rule for its number of fingers.

| Device | W / L (fingers) | Reason |
|---|---|---|
| xinp, xinn | 5 um / 1 um (2) | L = 1 um gives a threshold of 0.30 V at ss and -40 C (0.33 V at 0.2 V source bias), about 0.2 V below tap 1. W L = 5 um2 gives a pair sigma of 2.5 mV at 3.9 mV um a device. Cgg of 7 fF/um2 keeps each input near 35 fF. |
| xtail | 4 um / 0.13 um (2) | 185 uA/um at 0.97 V gate drive at ss, so the tail node falls to ground within about 0.1 ns of the clock edge |
| xlatch_np, xlatch_nn | 1.5 um / 0.13 um | minimum length for regeneration, ft of 146 GHz at gm/ID 8 at ss, about 0.6 mS against 10 fF an output |
| xlatch_pp, xlatch_pn | 1.5 um / 0.13 um | 20 uA/um at gm/ID 8 at ss, restores the winning output to vdd |
| xreset_op, xreset_on, xreset_xp, xreset_xn | 0.6 um / 0.13 um | smallest switch that recharges its node well within the 2.5 ns reset phase, which keeps the clk load small |
| xset, xclear | sg13g2_nand2_1 | kit gate, drives q, its route and one gate input |
| xunit1 to xunit4 | rppd, 6 um / 0.9 um | 0.15 square is 39 Ohm at 260 Ohm/square, plus 12 Ohm of contact heads, about 50 Ohm and 0.3 mA across 32 units |

Wire loads are estimated with the kit's cparasitic at 0.1 fF/um: 1 fF on each output and on q and qb (about 10 um), 0.5 fF on each outer node and the tail node, 4 fF on held and on clk along the slice (about 40 um) and 1 fF on each inner tap. They are removed once the slice is drawn and extracted.

## Testbenches

Both testbenches drive the lowest slice with the other 28 ladder units above it. refn and refp reach the ladder through rppd resistors of about 10 Ohm. The clock comes from a pulse source through sg13g2_buf_2 and sg13g2_buf_8, loaded with 300 fF for the other 27 comparators and the clock route. held is driven through a 1 kOhm rppd resistor, the sampler's on-resistance, and carries 40 fF for the slice's share of the sampler and the rest of the held node. Each q drives an sg13g2_buf_1 and 10 fF of route to the logic. The latches start from q = 0 through .ic.

The offset testbench finds the trip point of comparator 1 by bisection on the held source, 13 steps over -64 to +256 mV, which resolves 0.04 mV. Each step is a transient of two clock cycles, and the decision is read at the end of the second. The first cycle after the operating point starts with the tail node far higher than in periodic operation (0.6 V against 0.3 V at ss), so a single-cycle trial would measure a different comparator. The offset is the held voltage minus the simulated tap 1 voltage just before the deciding clock edge, averaged over the last bracketing pair. A trip outside the search range stops the run with an error.

The decision testbench centres held on the simulated tap 1 from an operating point, then runs four cycles at plus and minus 10 mV on alternate cycles and four at plus and minus 200 mV. decision_ns is the slower of the rising and falling decision of the third and fourth cycles, clk 50 % to q1 50 %. decision_min_ns is the faster one at 200 mV. comparator_fj is the charge drawn from the slice supply over the third and fourth cycles times vdd, divided by eight (four comparators, two decisions). Comparators 2 to 4 do not toggle at 10 mV around tap 1, so the figure is the mean of the slice, which is what the array draws when few comparators toggle.

## Measured figures

All figures are schematic simulations with estimated wire loads.

| Figure | Value | Testbench | Corner |
|---|---|---|---|
| offset, nominal | +86.2 mV | offset | ss, 1.08 V, -40 C |
| offset, 30 mismatch samples | 73.4 to 98.5 mV, sigma 6.6 mV (limit 4 mV) | offset | ss, 1.08 V, -40 C |
| decision at 10 mV | none, q1 does not toggle | decision | tt, ss and ff |
| decision at 200 mV, rising and falling | 0.41 and 0.49 ns | decision | tt, 1.20 V, 27 C |
| decision at 200 mV, rising and falling | 0.57 and 0.79 ns | decision | ss, 1.08 V, -40 C |
| decision at 200 mV | none, q1 does not toggle | decision | ff, 1.32 V, 85 C |
| supply energy a comparator and cycle, 10 mV test | 71 fJ | decision | tt, 1.20 V, 27 C |
| CPU time a run | 39 s | offset | ss, 1.08 V, -40 C |
| CPU time a run | 22 s | decision | tt, 1.20 V, 27 C |

The decision figures at 200 mV and the energy are read from the log of a run that signoff voids, because the 10 mV measures find nothing.

## Kickback on the held node

The comparator does not yet meet its decision and offset figures, because of its kickback on the held node. When the tail turns on, the tail node falls from about 0.3 V to ground and each input device draws the inversion charge of its channel from its gate, an estimated 8 fC at ss (about 25 fF of gate-source capacitance over a 0.3 V step). The tap side supplies this charge through about 60 Ohm of ladder and moves by about 13 mV. The held side supplies it through the sampler resistance, and with four comparators on 1 kOhm and about 190 fF it falls by 60 to 110 mV during the integration phase. The comparator therefore trips 86 mV above tap 1 at ss and about 137 mV above it at tt, and more than 200 mV above it at ff, where the pair has the most overdrive. In the converter the held node floats during evaluation and carries 31 comparators on about 1.4 pF, so the same charge per comparator moves it by a similar amount. The failure notes "Decision row: no decision at 10 mV" and "Offset sigma above its limit" give the measurements and what was tried.
