# Full-scale step testbench

A flash converter at 200 MS/s must convert a full-scale input step right in the very next sample. The architecture ("rimtrip architecture", section "Timing and sequence") asks that held be within half an LSB of the step by the end of the track phase, that it be quiet when phc rises, and that the preamplifier follow the step within the same cycle (Design review, DR20, DR22 and DR23). benches/step.sp drives the lowest slice the way the converter does, steps the input between two samples and counts the wrong decisions of comparator 1 at 7.5 mV (half an LSB) beyond tap 1. The project row step holds step_errors at 0 at every corner.

## Testbench circuit

| Part | In the testbench |
|---|---|
| clock | pulse source with 50 ps edges through sg13g2_buf_4 into rimtrip_clocks, as the converter testbench drives clk |
| input | piecewise-linear source with 100 ps edges through 50 Ohm of rppd (4 um by 0.5 um) into rimtrip_sampler, sel_ramp low |
| ramp node | parked at vdd by a copy of the ramp's reset switch, with its 20 pF capacitor and 70 fF of wire, as while converting |
| references | refn and refp through 10 Ohm of rppd each, 32 ladder units, units 1 to 4 inside the slice |
| comparators | the lowest slice (comparators 1 to 4), the first stages (rimtrip_comparator_input) of comparators 5 to 28 with a bias generator for each four, and comparators 29 to 31 whole with their own generator, as in the converter's top segment |
| held | 114 fF of wire: the converter's 90 fF and 4 fF in each of the other six slices |
| phc and eq | the rest of the converter (benches/clock_load.spice): the drawn slice's extracted clk and eq wiring 6.75 times over for six more slices and the top segment, and on phc the StrongARM tails and reset gates of comparators 5 to 28, on eq the devices of their sg13g2_inv_1 with the switch gates and wire they drive |
| outputs | each q drives sg13g2_buf_1 and 10 fF of route to the logic |

Held sees each comparator through its first stage only, so the first stages of comparators 5 to 28 carry the whole of their load on held, including the nonlinear gate capacitance. Where the slice has a layout, its extracted netlist is simulated, and every other part is schematic.

## Sequence

The input takes one level a sample. After two samples at refp it runs through 7.5 mV below tap 1, refn, 7.5 mV above tap 1 and refp, three times over, so 13 decisions are read. The samples 7.5 mV below tap 1 follow a full-scale step down from refp, and those 7.5 mV above follow the step up from refn, so in both the right decision is the one against the step's history.

| Sample | 0, 1 | 2, 6, 10 | 3, 7, 11 | 4, 8, 12 | 5, 9 |
|---|---|---|---|---|---|
| Input | refp | tap 1 less 7.5 mV | refn | tap 1 plus 7.5 mV | refp |
| Right q1 | high | low | low | high | high |

Tap 1 lies one LSB above refn, so the step up to comparator 1 is 22.5 mV. The full-scale step up against a comparator's history is that of comparator 31, which this testbench does not decide.

The levels are centred on the simulated tap 1 in two steps. An operating point gives tap 1, and a two-cycle run with the input on it then gives the sampler's pedestal, held minus tap 1 read 0.1 ns before the second track phase starts, once the switch and its dummy have settled. The input levels are shifted by both. The same run gives the start of the track phase, and each input edge ends 0.1 ns before a track phase starts, so held has exactly one track phase to follow the step.

The transient starts from an operating point in the track phase, with the pump's nodes and both level shifters set as they are there. Their nodes float in DC, so every node also carries a 1 TOhm shunt (1 pA) and the operating point goes straight to gmin stepping. Without these the operating point fails at ss and -40 C, ngspice falls back to a transient start, and the pump begins at 0.3 V instead of about 1.8 vdd.

q1 is read at every falling edge of clk, where the logic captures d. A decision counts as right only when q1 is above 0.8 vdd for a sample above tap 1, or below 0.2 vdd for a sample below it. A measure that fails leaves a mid-rail sentinel, which counts as wrong. Read at the rising edge instead, the same run at tt counts 10 wrong decisions where it counts 3.

## Figures

| Figure | Definition |
|---|---|
| step_errors | wrong decisions of comparator 1 out of step_decisions (13) |
| held_track_down_mv, held_track_up_mv | held minus the input source's level where trk starts to fall (0.9 vdd), the largest of the three steps down or up |
| held_eq_down_mv, held_eq_up_mv | held minus the input source's level at eq's falling edge, where the preamplifier is released |
| held_edge_down_mv, held_edge_up_mv | held minus the input source's level at phc's rising edge |
| held_move_down_mv, held_move_up_mv | held's peak-to-peak from 0.3 ns before to 0.5 ns after phc's rising edge |
| stage_edge_down_mv, stage_edge_up_mv | comparator 1's first-stage output (pre_p minus pre_n) at phc's rising edge, the most positive after a step down and the most negative after a step up (the right sign is negative down and positive up) |
| stage_left_down_mv, stage_left_up_mv | the same first-stage output minus its value 0.3 ns before the next track phase, once the stage has had the whole hold phase to settle |

The track phase ends where trk starts to fall, because the switch's gate starts to fall from there on.

## Results

`signoff sim signoff/rimtrip.toml step` on the design as built (2026-12-25, the first preamplifier stage alone shorted while eq is high), schematic, about 2 CPU minutes a run beside other runs, one ngspice thread a run, with phc and eq loaded as the converter loads them with the drawn slices' clk and eq wiring:

| Figure | tt, 1.20 V, 27 C | ss, 1.08 V, -40 C | ff, 1.32 V, 85 C |
|---|---|---|---|
| step_errors | 3 | 3 | 3 |
| held_track_mv | 0.68 | 3.48 | 0.44 |
| held_eq_down_mv | 95.5 | 86.7 | 117.0 |
| held_edge_down_mv | -8.04 | -5.34 | -8.68 |
| held_edge_up_mv | -7.11 | -4.57 | -7.74 |
| stage_edge_down_mv | 4.50 | -0.52 | 13.72 |
| stage_edge_up_mv | 7.83 | 4.59 | 10.36 |

Held settles within 3.75 mV at trk's fall at every corner, with the least margin at ss, and the project row held_settling holds held_track_mv (the larger of held_track_down_mv and held_track_up_mv, either sign) at 3.75 mV. The step row is missed at every corner. It counts comparator 1 alone; in the whole converter the comparators nearest the new sample also keep the last sample's sign, so a code after a full-scale step can be several LSB off. The three wrong decisions come from the preamplifier: eq ends while held is still 87 to 117 mV from the new sample, and after a step down the first stage still carries the old sign when phc rises at tt and ff. Ending eq when clk rises removes the errors on the schematic, but leaves the drawn slice too little time to decide (failure note "Equalized preamplifier: full-scale step"), and the row stands on signoff/pending.
