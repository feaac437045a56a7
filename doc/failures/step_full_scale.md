# Full-scale step: comparator 1 keeps the last sample

## Symptom

The step bench (benches/step.sp) steps the input full scale between two samples, from refp down to 7.5 mV below tap 1 and from refn up to 7.5 mV above it, 13 decisions a run. Comparator 1 decides wrong after the step down in 3 to 9 of them at every corner, so the project row step (step_errors at 0) is missed.

## Cause

Three effects add up.

- At ss and -40 C the sampler did not settle. The switch's gate rose through the level shifter about 1 ns after trk, and held was still 75 to 83 mV above the input at the end of the track phase.
- Held moves by 10 to 26 mV around phc's rising edge, as the switches release their channel charge and the comparators start.
- The preamplifier remembers the last sample. After a step down from refp the input device of comparator 1 turns off at once, the other device stays off until the tail node has slewed down by about 0.45 V, and the first-stage output at phc's rising edge still has the sign of refp.

## Attempts

Every run is `signoff sim signoff/rimtrip.toml step` at tt, ss and ff. Offset is the offset bench's sigma over 30 samples at ss, 1.08 V, -40 C, and decision the decision bench at ss.

| Attempt | step_errors tt / ss / ff | Offset | Decision at ss | Result |
|---|---|---|---|---|
| 1. design of commit b91d683 (schematic) | 3 / 9 / 3 | 2.89 mV | 0.671 ns | sampler lag at ss, stage memory |
| 2. first stage for the held node's capacitance, slice extracted | 6 / 9 / 6 | 2.92 mV (schematic) | 1.32 ns | as 1 |
| 3. phc a pulse of four delay gates from clk's rising edge (track phase 3.3 ns at tt), mux input gate 40 um, level-shifter pull-downs 12 um, first-stage load 25 kOhm, second stage with twice the current in 29 kOhm, first design's small second-stage and StrongARM pairs (schematic) | 0 / 0 / 0 | 4.36 mV | 0.682 ns | step met, offset over 4 mV |
| 4. as 3 with the second-stage pair 4 um2 and the StrongARM pair 1.04 um2 (schematic) | 3 / 6 / 3 | | | the larger gates slow the first stage |
| 5. as 4 with phc six delay gates long, which the extracted decision at ss needs, slice extracted | 6 / 9 / 3 | 2.60 mV | 1.19 ns | no decision at ff with slow passives |
| 6. as 5, second-stage pair 2 um2 | 3 / 9 / 3 | 3.49 mV | 1.16 ns | taken |
| 7. as 6, StrongARM pair 0.52 um2 | 3 / 9 / 3 | 4.25 mV | 1.17 ns | offset over 4 mV |
| 8. as 5, with the second stage of attempt 2 (55 kOhm, tail of half the diode) | 6 / 9 / 3 | 2.61 mV | 1.32 ns | |

Attempts 1 to 4 were run in scratch copies of the netlists, 5 to 8 in copies of the work tree with the slice drawn and extracted. Widening the switch's gate drivers pulled vbst down from 1.85 to 1.63 V at ss and made tracking worse, and widening the PMOS switch and its dummy raised the pedestal to 6.4 mV and doubled the errors at ss.

In the design as taken (attempt 6) held is within 1.3 mV of the input at the end of the track phase at tt and ff and 8.6 mV at ss, and the first stage still shows +10 to +33 mV of the old sign at phc's rising edge after the step down.

## What stays open

The row stays on signoff/pending, with 3, 9 and 3 errors as its best figures with the offset row met. The design keeps the comparator of attempt 6, with the clocks and sampler of attempt 2, because the whole converter with the phc pulse and the wider sampler stopped with "Timestep too small" at reltol 1e-3 at 45 ns (schematic slices) and 195 ns (extracted slices) at tt. Attempt 5 met the 3 mV stretch of the offset, but its extracted slice lost every decision of the decision bench at ff, 1.32 V, 85 C with slow passives, where attempt 6 decides in 0.58 ns. A comparator that meets the step and the offset rows together needs its preamplifier outputs equalized at the start of the track phase, which needs a clock phase of its own from rimtrip_clocks and a port on the comparator and the slice, or more preamplifier current than the power budget leaves.
