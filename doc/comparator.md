# Comparator and slice

rimtrip_comparator is a two-stage static preamplifier followed by an NMOS-input StrongARM latch and a NAND SR latch. The preamplifier runs continuously, so the held node only sees the gate of an input pair that is always on, and the StrongARM draws its kick from the second stage, two gate-drain capacitances away from held. The StrongARM evaluates while clk is high and resets while clk is low, and the SR latch holds the decision through the reset phase. The first stage has its outputs shorted while eq is high, early in the reset phase, which clears most of what the preamplifier keeps of the last sample; the second stage runs on through eq, so that it keeps its gain for a steady input. q is high when inp is above inn.

rimtrip_slice holds four comparators, four rppd ladder units and the bias generator of its preamplifiers, with comparator k on the tap above unit k, so that seven slices and a top segment of the same units make up the 31 taps.

| Port | Direction | Function |
|---|---|---|
| vdd, vss | supply | 1.08 to 1.32 V |
| clk | in | evaluate while high, reset while low |
| eq | in | first-stage outputs shorted while high; high only while clk is low |
| inp | in | held node |
| inn | in | ladder tap |
| q | out | high when inp is above inn, valid 1.5 ns after the rising edge of clk until the next rising edge |
| bias | in | gate voltage of the preamplifier tails, from a generator shared with the neighbouring comparators |

| Port of rimtrip_slice | Direction | Function |
|---|---|---|
| vdd, vss, clk, eq | | as for the comparator |
| held | in | held node, to every comparator |
| bottom | in | bottom of unit 1 |
| top | in/out | top of unit 4, which is also the tap of comparator 4 |
| q1 to q4 | out | decisions on taps 1 to 4 |

## Schematic

The first stage is an NMOS pair (xpre_inp, xpre_inn) with a mirrored tail (xpre_tail) and rppd loads. inp drives the device whose drain is pre_n, so pre_p rises when inp rises. The second stage (xamp_inp, xamp_inn) is an NMOS pair with its own mirrored tail and rppd loads, and it turns the first-stage output into amp_p and amp_n, with amp_p rising with inp. Both tails take their gate from bias.

The StrongARM input pair (xinp, xinn) sits on amp_p and amp_n and shares a tail node that the clocked tail device (xtail) pulls to ground when clk rises. The pair discharges the outer nodes (outer_p, outer_n), the cross-coupled NMOS pair then discharges the outputs (out_p, out_n), and the cross-coupled PMOS pair restores the winning output to vdd. While clk is low, four PMOS switches precharge both outputs and both outer nodes to vdd, so no state survives from one decision to the next inside the StrongARM. out_p falls when inp is above inn.

The SR latch is two sg13g2_nand2_1 gates. out_p sets q and out_n clears it. The fed-back input of each gate is on pin A, next to the output, because it is the last input to arrive. Both outputs are precharged high during reset, so the latch holds.

A PMOS switch (xeq_pre) shorts pre_p and pre_n while eq is high. Its gate is driven by a local sg13g2_inv_1 (eq_b), because the outputs sit 0.1 to 0.25 V below vdd, where an NMOS switch would have almost no overdrive. A switch can not remove what the tail node keeps, so the tail of the first stage still slews after a large step of held. The switch injects its channel charge equally into both outputs, so a release moves the common level and not the difference. The second stage has no switch: on the drawn slice each stage takes about 1.5 ns to build its gain again after a short, and at ss eq ends only 1.6 ns before phc rises, so with both stages shorted the two stages had a gain of only 1.24 at phc's rise and the offset in operation was 5.35 mV at ss. With its input shorted, the second stage loses part of its output during eq and keeps the rest (failure note "Comparator offset in operation: eq leaves the preamplifier little gain at phc's rise").

The slice connects the ladder units in series from bottom to top. Comparator 1 sits on tap1 (top of unit 1) and comparator 4 on top. held goes to every inp, and each tap to its comparator's inn. The bulk terminal of each rppd unit is vss. Any comparator placed outside a slice needs a generator of its own, made of the same two devices.

## Bias

The generator is an rppd resistor from vdd into a diode-connected NMOS of the tails' length. Its current follows (vdd - vgs)/R, so it is lowest at the slow, cold, low-supply corner. rppd keeps R within 9 % over the corners, where rhigh would move it by 35 to 45 %. The first-stage tail carries 1.5 times the generator current and the second-stage tail as much as the generator. The first-stage loads are rppd as well, so the first-stage gain holds at 1.72 to 1.85 over the corners. The second stage's loads are rppd too, so its gain follows the generator: 2.9 at ss and 2.2 at ff, 1.08 V and 85 C, where rhigh loads had fallen to a gain of 0.98 (reference page "Comparator offset split by stage").

| Corner | Generator | bias | First tail | Second tail |
|---|---|---|---|---|
| ss, 1.08 V, -40 C | 6.2 uA | 0.45 V | 9.3 uA | 6.2 uA |
| tt, 1.20 V, 27 C | 8.5 uA | 0.40 V | 12.8 uA | 8.5 uA |
| ff, 1.32 V, 85 C | 11.2 uA | 0.37 V | 16.8 uA | 11.2 uA |
| ss, 1.32 V, -40 C | 8.4 uA | 0.47 V | 12.6 uA | 8.4 uA |
| ff, 1.08 V, 85 C | 8.7 uA | 0.34 V | 13.1 uA | 8.7 uA |

The first-stage load is chosen for the held node, not for gain. The first-stage input device of a comparator whose tap lies far below held carries the whole tail, and at held = 1.00 V it must stay saturated, or its whole gate loads held and alpha moves across the span (failure note "Held node: capacitance that rises with voltage"). At ff, 1.08 V and 85 C the tail current follows the supply while the input device's source sits high, and a 25 kOhm load leaves it just saturated there. The first stage's gain is therefore near 1.8, and the second stage and the StrongARM pair are larger than the first design's to hold the offset, the second stage only as far as the first stage's speed allows.

## Sizes

Lengths and thresholds come from the project's gm/ID and threshold tables of the kit's low-voltage devices, and the reset switch from its switch table. Pair mismatch figures are from the kit's mismatch model. Every MOS instance carries its junction areas and perimeters, computed with the kit's own layout rule for its number of fingers.

| Device | W / L (fingers) | Reason |
|---|---|---|
| xpre_inp, xpre_inn | 3 um / 2 um (2) | L = 2 um gives a threshold of 0.28 V at ss and -40 C (0.30 V at 0.2 V source bias), so the tail keeps 0.14 V at tap 1. 1.5 uA/um is gm/ID 16. 6 um2 gives a pair sigma of 1.7 mV. Each gate loads held, so the area is kept near the offset budget's least. |
| xpre_tail | 3 um / 1 um (2) | 1.5 times the diode, 3.1 uA/um at ss is gm/ID 15 and saturates near 0.13 V |
| xpre_load_p, xpre_load_n | rppd 0.5 um, 14 um with 3 bends | 25 kOhm at tt, gain 1.72 to 1.85, pairs match to 0.4 % (rhigh of the same value gives 3 %), the whole tail drops at most about 0.3 V at ff, 1.08 V and 85 C |
| xamp_inp, xamp_inn | 4 um / 1 um (2) | 4 um2 gives 2.8 mV pair sigma, half the share at the input that 2 um2 had at ff, 1.08 V and 85 C. The gates are most of the first stage's load. |
| xamp_tail | 2 um / 1 um | as the diode |
| xamp_load_p, xamp_load_n | rppd 0.5 um, 19 um with 3 bends | tracks the bias resistor, so drop and gain hold over the corners (2.9 at ss, 2.2 at ff, 1.08 V and 85 C) |
| xinp, xinn | 4 um / 0.26 um (2) | threshold 0.39 V at ss under a 1.0 to 1.2 V input level. 1.04 um2 gives 4.3 mV pair sigma, about 1 mV at the input. |
| xtail | 4 um / 0.13 um (2) | 185 uA/um at gm/ID 4 at ss, pulls the tail node down within 0.1 ns. Four times the schematic's need, because each drawn StrongARM output carries about 20 fF of wire. |
| xlatch_np, xlatch_nn | 4 um / 0.26 um (2) | 1.04 um2, so their mismatch adds under 1 mV at the input. ft of 33 GHz at gm/ID 8 at ss. Twice the width of the first design, for the drawn outputs' wire. |
| xlatch_pp, xlatch_pn | 2 um / 0.13 um (2) | 20 uA/um at gm/ID 8 at ss, restores the winning output against the drawn outputs' wire |
| xreset_op, xreset_on, xreset_xp, xreset_xn | 0.6 um / 0.13 um | 2.2 to 2.6 kOhm um near vdd, recharges its node well within the 2.5 ns reset phase |
| xeq_pre | 2 um / 0.13 um | 1.2 to 1.8 kOhm near 0.95 V (switch table), under a twentieth of the 50 to 60 kOhm between the loads, so the pair is shorted to within a few percent; about 1 fF on each output |
| xeq_inv | sg13g2_inv_1 | local complement of eq for the PMOS switch, about 3 fF on the eq net |
| xset, xclear | sg13g2_nand2_1 | kit gate, drives q, its route and one gate input |
| xbias_res | rppd 0.5 um, 6 x 30 um | 93 kOhm at tt, 6.2 to 11.2 uA over the corners |
| xbias_diode | 2 um / 1 um | same length as the tails, gm/ID 11 at tt |
| xunit1 to xunit4 | rppd, 6 um / 0.9 um | about 50 Ohm and 0.3 mA across 32 units |

The gain from held to the StrongARM inputs is 3.7 at tt, 5.2 at ss and 2.5 at ff (AC at the balance point, schematic). Each comparator loads held with 18 to 38 fF, most where its own input pair turns over.

The slice is drawn (reference page "Slice layout"), and signoff/rimtrip_slice.toml simulates its extracted netlist. signoff/rimtrip.toml simulates the comparators as schematics, with wire loads estimated with the kit's cparasitic at 0.1 fF/um: 1 fF on each preamplifier output, on each StrongARM output and on q and qb (about 10 um), and 0.5 fF on each inner node. The slice's schematic carries the drawn slice's extracted clk and eq wiring (71.2 and 20.0 fF), and keeps estimates on held and bias. The extracted StrongARM outputs carry about 20 fF of wire each, which sets most of the decision time of the drawn slice, and the first stage's outputs carry 8 fF between them, which slows that stage on the drawn slice (failure note "Equalized preamplifier: full-scale step").

## Testbenches

Both testbenches drive the lowest slice with the other 28 ladder units above it. refn and refp reach the ladder through rppd resistors of about 10 Ohm. Each q drives an sg13g2_buf_1 and 10 fF of route to the logic. The latches start from q = 0 through .ic.

The offset and decision testbenches build the converter's front end around the slice, from one netlist that both include (benches/front_end.spice). The clock comes from a pulse source with 50 ps edges through sg13g2_buf_8 into rimtrip_clocks, and phc and eq carry the rest of the converter (benches/clock_load.spice): 6.75 times the drawn slice's clk and eq wiring for six more slices and the top segment, the StrongARM tails and reset gates of 27 comparators on phc, and on eq the devices of 27 sg13g2_inv_1 with the switch gates and wire they drive. held comes from rimtrip_sampler, its input from a source through 50 Ohm of rppd with sel_ramp low and the ramp parked at vdd, and held carries 1.01 pF for the other 27 first stages near their least capacitance, six slices' drawn held wiring and the converter's held wire. Every block but the slice runs from a supply of its own.

The offset testbench reads comparator 1's trip in operation. It bisects a steady input in seven steps over plus and minus 25.6 mV around the simulated tap 1, three cycles at 200 MS/s a trial, so that the decision read follows two eq pulses as every decision in the converter does; the decision is read as phc falls. The trip is held at phc's rise, midway between the last trials decided low and high (0.4 mV apart), minus tap 1 as the ladder sets it, read at the start of the first transient. A trip outside the search stops the run with an error. An earlier testbench bisected on one clock cycle from the operating point, where eq has not pulsed and both stages have settled with their full gain; it gave 2.67 mV on the drawn slice whose offset in operation was 5.35 mV.

The decision testbench first finds comparator 1's balance point, by six steps of bisection on a steady input over 32 mV around the simulated tap 1, three cycles a trial, reading the third decision as phc falls. The balance point is held at phc's rise, the mean of the last bracketing pair. It lies below tap 1 by about the pedestal (balance_mv), because the preamplifier follows the input while the switch tracks and has only a few hundred picoseconds after the switch opens. The testbench then runs 26 samples, each placed by the input 10 mV above or below the balance point: two below, four above, four below and twelve that alternate, then four at 200 mV either side. Each input edge ends as clk falls, so held tracks each sample for a whole low phase.

| Figure | Definition |
|---|---|
| decision_errors | samples of the 20 at 10 mV whose q1 is not beyond 0.8 vdd (above) or below 0.2 vdd (below) when phc falls, at the end of the comparator's evaluation |
| decision_ns | the slowest of the 13 changes of q1 at 10 mV, phc 50 % to q1 50 %; a change not seen before phc falls is counted only in decision_errors |
| capture_margin_ns | least time from such a change of q1 to clk's fall at the macro's pin, before the logic's own clock tree delays its capture |
| decision_min_ns | the fastest change of q1 at 200 mV |
| overdrive_high_mv, overdrive_low_mv | least distance of held at phc's rise from the balance point, above and below |
| held_kick_mv | largest excursion of held from its value at phc's rise until q1 changes |
| phc_delay_ns, eq_width_ns, eq_after_phc_ns, eq_peak_percent | phc's rise after clk's at the pin, eq's pulse from 50 % to 50 %, eq's rise after phc's fall, and eq's peak as a share of vdd, in the last counted cycle |
| comparator_fj | charge drawn from the slice's supply over two cycles of the alternating run, times vdd, over eight (four comparators, two decisions), with the static current of the preamplifiers and the generator |

The project row decision_errors holds the count at 0 in both configurations.

## Measured figures

The extracted figures are from `signoff sim signoff/rimtrip_slice.toml` runs of the design as built (2026-12-25), one ngspice thread a run. The schematic figures at the crossings are from `signoff sim` runs on the design before the StrongARM's tail and latch were enlarged and phc was delayed, with the offset testbench of one cycle from the operating point, and were not run again.

| Figure | Value | Testbench | Corner, netlist |
|---|---|---|---|
| offset in operation, 30 mismatch samples | sigma 3.41 mV, mean -4.91 mV, -12.6 to +0.9 mV (limit 4 mV, stretch 3 mV) | offset | ss, 1.08 V, -40 C, extracted |
| offset from the operating point, 30 mismatch samples | sigma 3.24 mV (design before, earlier testbench) | offset | ff devices, 1.08 V, 85 C, extracted |
| offset from the operating point, 30 mismatch samples | sigma 2.92 and 3.10 mV (design before, earlier testbench) | offset | ss devices with fast passives, ff devices with slow passives, schematic |
| wrong decisions at 10 mV, of 20 | 0, 0 and 0; 0 at ss devices, 1.08 V, 85 C | decision | tt, ss and ff, extracted |
| decision at 10 mV | 0.568, 1.018 and 0.403 ns; 1.091 ns at ss devices, 1.08 V, 85 C | decision | tt, ss and ff, extracted |
| clk's fall at the pin after the last decision at 10 mV | 1.18, 0.32 and 1.56 ns; 0.22 ns at ss devices, 1.08 V, 85 C | decision | tt, ss and ff, extracted |
| decision at 200 mV | 0.319, 0.561 and 0.216 ns | decision | tt, ss and ff, extracted |
| held kick until the decision | 1.15, 0.94 and 1.68 mV | decision | tt, ss and ff, extracted |
| phc after clk; eq above half the supply | 0.76, 1.17 and 0.54 ns; 0.78, 1.03 and 0.66 ns | decision | tt, ss and ff, extracted |
| supply energy a comparator and cycle | 298, 203 and 426 fJ | decision | tt, ss and ff, extracted |
| CPU time | offset 100 CPU s for the sample without mismatch run alone, 63.7 CPU minutes for the 30 samples beside other runs; decision 4.0 to 4.4 CPU minutes a run beside other runs | offset, decision | ss (offset), tt, ss and ff (decision), extracted, one thread a run |

The split of the offset by stage, which led to the second stage's rppd loads and larger pair, is in the reference page "Comparator offset split by stage".

## Open items

Comparator 1 still decides wrong after a full-scale step in 3 of 13 cases at every corner, and its trip after a sample 60 mV lower lies 2.26, 1.85 and 2.81 mV at tt, ss and ff above its trip after one 15 mV lower (history testbench, schematic, `signoff sim` 2026-12-25) against 0.1 mV; it was 0.94 to 1.56 mV while the second stage was shorted too. The offset in operation meets its row with 0.6 mV to spare and misses the 3 mV stretch. Part of the step errors come from held, which is 13 to 50 mV short of its settled level when phc rises (reference page "Full-scale step testbench", failure note "Equalized preamplifier: full-scale step").
