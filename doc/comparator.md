# Comparator and slice

rimtrip_comparator is a two-stage static preamplifier followed by an NMOS-input StrongARM latch and a NAND SR latch. The preamplifier runs continuously, so the held node only sees the gate of an input pair that is always on, and the StrongARM draws its kick from the second stage, two gate-drain capacitances away from held. The StrongARM evaluates while clk is high and resets while clk is low, and the SR latch holds the decision through the reset phase. q is high when inp is above inn.

rimtrip_slice holds four comparators, four rppd ladder units and the bias generator of its preamplifiers, with comparator k on the tap above unit k, so that seven slices and a top segment of the same units make up the 31 taps.

| Port | Direction | Function |
|---|---|---|
| vdd, vss | supply | 1.08 to 1.32 V |
| clk | in | evaluate while high, reset while low |
| inp | in | held node |
| inn | in | ladder tap |
| q | out | high when inp is above inn, valid 1.5 ns after the rising edge of clk until the next rising edge |
| bias | in | gate voltage of the preamplifier tails, from a generator shared with the neighbouring comparators |

| Port of rimtrip_slice | Direction | Function |
|---|---|---|
| vdd, vss, clk | | as for the comparator |
| held | in | held node, to every comparator |
| bottom | in | bottom of unit 1 |
| top | in/out | top of unit 4, which is also the tap of comparator 4 |
| q1 to q4 | out | decisions on taps 1 to 4 |

## Schematic

The first stage is an NMOS pair (xpre_inp, xpre_inn) with a mirrored tail (xpre_tail) and rppd loads. inp drives the device whose drain is pre_n, so pre_p rises when inp rises. The second stage (xamp_inp, xamp_inn) is a small NMOS pair with its own mirrored tail and rhigh loads, and it turns the first-stage output into amp_p and amp_n, with amp_p rising with inp. Both tails take their gate from bias.

The StrongARM input pair (xinp, xinn) sits on amp_p and amp_n and shares a tail node that the clocked tail device (xtail) pulls to ground when clk rises. The pair discharges the outer nodes (outer_p, outer_n), the cross-coupled NMOS pair then discharges the outputs (out_p, out_n), and the cross-coupled PMOS pair restores the winning output to vdd. While clk is low, four PMOS switches precharge both outputs and both outer nodes to vdd, so no state survives from one decision to the next inside the StrongARM. out_p falls when inp is above inn.

The SR latch is two sg13g2_nand2_1 gates. out_p sets q and out_n clears it. The fed-back input of each gate is on pin A, next to the output, because it is the last input to arrive. Both outputs are precharged high during reset, so the latch holds.

The slice connects the ladder units in series from bottom to top. Comparator 1 sits on tap1 (top of unit 1) and comparator 4 on top. held goes to every inp, and each tap to its comparator's inn. The bulk terminal of each rppd unit is vss. Any comparator placed outside a slice needs a generator of its own, made of the same two devices.

## Bias

The generator is an rppd resistor from vdd into a diode-connected NMOS of the tails' length. Its current follows (vdd - vgs)/R, so it is lowest at the slow, cold, low-supply corner. rppd keeps R within 9 % over the corners, where rhigh would move it by 35 to 45 %. The first-stage tail carries 1.5 times the generator current and the second-stage tail half of it. The first-stage loads are rppd as well, so the first-stage gain holds at 3.2 to 3.4 over the corners.

| Corner | Generator | bias | First tail | Second tail |
|---|---|---|---|---|
| ss, 1.08 V, -40 C | 6.2 uA | 0.45 V | 9.3 uA | 3.1 uA |
| tt, 1.20 V, 27 C | 8.5 uA | 0.40 V | 12.8 uA | 4.3 uA |
| ff, 1.32 V, 85 C | 11.2 uA | 0.37 V | 16.8 uA | 5.6 uA |
| ss, 1.32 V, -40 C | 8.4 uA | 0.47 V | 12.6 uA | 4.2 uA |
| ff, 1.08 V, 85 C | 8.7 uA | 0.34 V | 13.1 uA | 4.4 uA |

## Sizes

Lengths and thresholds come from the project's gm/ID and threshold tables of the kit's low-voltage devices, and the reset switch from its switch table. Pair mismatch figures are from the kit's mismatch model. Every MOS instance carries its junction areas and perimeters, computed with the kit's own layout rule for its number of fingers.

| Device | W / L (fingers) | Reason |
|---|---|---|
| xpre_inp, xpre_inn | 4 um / 2 um (2) | L = 2 um gives a threshold of 0.28 V at ss and -40 C (0.30 V at 0.2 V source bias), so the tail keeps 0.14 V at tap 1. 1.2 uA/um is gm/ID 17. 8 um2 gives a pair sigma of 1.5 mV. |
| xpre_tail | 3 um / 1 um (2) | 1.5 times the diode, 3.1 uA/um at ss is gm/ID 15 and saturates near 0.13 V |
| xpre_load_p, xpre_load_n | rppd 0.5 um, 4 x 24 um | 50 kOhm, gain 3.2 to 3.4, pairs match to 0.4 % (rhigh of the same value gives 3 %) |
| xamp_inp, xamp_inn | 1 um / 1 um | 1 um2 gives 5 mV pair sigma, 1.5 mV at the input. W = 1 um keeps the gate-drain capacitance, the path of the kick, near 0.3 fF. |
| xamp_tail | 1 um / 1 um | half the diode |
| xamp_load_p, xamp_load_n | rhigh 1 um, 2 x 18 um | 55 kOhm at tt, gain 1.1 to 2, pairs match to 1.2 % |
| xinp, xinn | 1.5 um / 0.26 um | threshold 0.39 V at ss under a 1.0 to 1.2 V input level. 0.39 um2 gives 7 mV pair sigma, 1 mV at the input, and a small kick. |
| xtail | 1 um / 0.13 um | 185 uA/um at gm/ID 4 at ss, pulls the tail node down within 0.1 ns |
| xlatch_np, xlatch_nn | 2 um / 0.26 um | 0.52 um2, so their mismatch adds under 1 mV at the input. ft of 33 GHz at gm/ID 8 at ss. |
| xlatch_pp, xlatch_pn | 1 um / 0.13 um | 20 uA/um at gm/ID 8 at ss, restores the winning output |
| xreset_op, xreset_on, xreset_xp, xreset_xn | 0.6 um / 0.13 um | 2.2 to 2.6 kOhm um near vdd, recharges its node well within the 2.5 ns reset phase |
| xset, xclear | sg13g2_nand2_1 | kit gate, drives q, its route and one gate input |
| xbias_res | rppd 0.5 um, 6 x 30 um | 93 kOhm at tt, 6.2 to 11.2 uA over the corners |
| xbias_diode | 2 um / 1 um | same length as the tails, gm/ID 11 at tt |
| xunit1 to xunit4 | rppd, 6 um / 0.9 um | about 50 Ohm and 0.3 mA across 32 units |

The first-stage outputs carry 13 fF, most of it the second-stage gates, which gives a time constant of 0.64 ns at tt and 0.69 ns at ss. The second-stage outputs carry 7 fF, 0.37 ns at tt and 0.54 ns at ss. The gain from held to the StrongARM inputs is 5.0 at tt, 6.6 at ss and 3.5 at ff. Each comparator loads held with 35 to 41 fF.

Wire loads are estimated with the kit's cparasitic at 0.1 fF/um: 1 fF on each preamplifier output, on each StrongARM output and on q and qb (about 10 um), 0.5 fF on each inner node, 4 fF on held, clk and bias along the slice (about 40 um) and 1 fF on each inner tap. They are removed once the slice is drawn and extracted.

## Testbenches

Both testbenches drive the lowest slice with the other 28 ladder units above it. refn and refp reach the ladder through rppd resistors of about 10 Ohm. The clock comes from a pulse source through sg13g2_buf_2 and sg13g2_buf_8, loaded with 120 fF, half of the rest of the phc load that sg13g2_buf_16 drives in the converter. Each q drives an sg13g2_buf_1 and 10 fF of route to the logic. The latches start from q = 0 through .ic.

held is sampled as in the converter. The source reaches held through a 0.5 kOhm rppd resistor and a thick-oxide switch (sg13_hv_nmos, 4 um / 0.45 um, about 0.6 kOhm) whose gate is driven from 0 to 2 vdd. The switch opens 0.16 to 0.31 ns before clk rises and closes 0.1 to 0.3 ns after it falls, so held floats through the whole evaluation. A dummy of 2.3 um with its gate on the opposite level takes back the switch charge and leaves held within 1 mV of the source. held carries 25 fF besides the four comparators, 181 fF in all, which is the slice's share (4/31) of the 1.4 pF of the converter's held node.

The offset testbench finds the trip point of comparator 1 by bisection on the held source, 10 steps over plus and minus 25.6 mV around the simulated tap 1, which resolves 0.05 mV. Each step is a transient of one clock cycle from the operating point, and the decision is read 2.1 ns after the clock edge. A trial of two cycles, whose second cycle starts from periodic operation, puts the trip 0.8 mV higher at tt and 0.6 mV higher at ss, and takes 40 to 70 % more time. The offset is the held voltage minus the simulated tap 1 voltage at the rising edge of clk, averaged over the last bracketing pair. A trip outside the search range stops the run with an error.

The decision testbench centres held on the simulated tap 1 from an operating point, then runs a short transient to the first clock edge and removes what is left of the switch pedestal. It then runs four cycles at plus and minus 10 mV on alternate cycles and four at plus and minus 200 mV. The source steps while the switch is open, so held steps at the start of each track phase. decision_ns is the slower of the rising and falling decision of the third and fourth cycles, clk 50 % to q1 50 %. decision_min_ns is the faster one at 200 mV. held_kick_mv is the largest excursion of held from its value at the clock edge until q1 crosses, and overdrive_high_mv and overdrive_low_mv are held minus tap 1 at those edges. comparator_fj is the charge drawn from the slice supply over the second and third cycles times vdd, divided by eight (four comparators, two decisions), and includes the static current of the preamplifiers and the generator.

## Measured figures

All figures are schematic simulations with estimated wire loads.

| Figure | Value | Testbench | Corner |
|---|---|---|---|
| offset, nominal | -0.82 mV | offset | tt, 1.20 V, 27 C |
| offset, nominal | +0.18 mV | offset | ss, 1.08 V, -40 C |
| offset, nominal | -2.07 mV | offset | ff, 1.32 V, 85 C |
| offset, 30 mismatch samples | -8.3 to +4.3 mV, sigma 2.9 mV (limit 4 mV) | offset | ss, 1.08 V, -40 C |
| decision at 10 mV | 0.41 ns | decision | tt, 1.20 V, 27 C |
| decision at 10 mV | 0.67 ns | decision | ss, 1.08 V, -40 C |
| decision at 10 mV | 0.31 ns | decision | ff, 1.32 V, 85 C |
| decision at 10 mV | 0.41 ns | decision | ss, 1.32 V, -40 C |
| decision at 10 mV | 0.44 ns | decision | ff, 1.08 V, 85 C |
| decision at 200 mV | 0.27, 0.43 and 0.19 ns | decision | tt, ss and ff |
| held kick until the decision | 0.84, 0.66 and 0.95 mV | decision | tt, ss and ff |
| supply energy a comparator and cycle | 155 fJ (26 uA at 200 MHz) | decision | tt, 1.20 V, 27 C |
| supply energy a comparator and cycle | 99 and 231 fJ | decision | ss and ff |
| CPU time a run | 17 s | offset | ss, 1.08 V, -40 C |
| CPU time a run | 22 s | decision | tt, 1.20 V, 27 C |

## Open items

The preamplifier does not follow a full-scale step of held within one track phase. After two cycles at refp and one at 10 mV below tap 1, comparator 1 still decides high at tt, ss and ff, because the first stage lags by 40 to 80 mV at its output and the second stage carries the kick that the StrongARM leaves on it at reset. Ramps and steps of a few LSB are followed. The comparator also draws 26 uA at tt against the 20 uA of the plan. The note "Preamplifier speed and power" gives the figures and the current that a full-scale step would need.
