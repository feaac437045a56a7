# Clocks under the drawn slices' load

## Symptom

Under the load that seven drawn slices put on phc and eq, comparator 1 took the sign of the sample before in a run of samples 10 mV either side of its balance point: 14, 5 and 0 wrong decisions of 20 at tt, ss and ff (decision testbench with the converter's phc and eq loads, extracted slice of 8bf6fa4, `signoff sim`). eq peaked at 58 % of the supply at tt and 49 % at ss, where it never crossed half the supply, and its pulse was 0.25 ns wide at tt. phc rose 1.12, 1.67 and 0.83 ns after clk, and at ss a decision at 10 mV reached the logic's input 0.44 ns after clk fell (measured after the testbench's buf_1). The step and history testbenches and the converter bench did not show it, because the slice's schematic carried 4 fF of estimated wire on clk and on eq, and the decision testbench loaded phc with 120 fF and eq with 40 fF.

## Cause

rimtrip_clocks drove phc with one buf_16 and eq with one buf_8, sized for about 100 fF of wire on each. The drawn slice carried 161.8 fF of clk wiring and 210.6 fF of eq wiring (extracted), because both buses ran above the columns and each comparator took each of them down the whole column height on two mirrored Metal4 trunks, while every clk and eq pin sits near the foot. eq's pulse, formed by a nor3_1 from the slow fall of phc and ended by a delay chain, collapsed behind a buf_8 into about 1.5 pF, so the preamplifier outputs were no longer shorted, and the second stage carried the last decision into the next.

## Fix

- The clk and eq buses run along the foot of the slice. Extracted wiring per slice fell to 75.7 fF on clk and 20.0 fF on eq (reference page "Slice layout").
- phc is driven by a buf_16 from a nor2_2, eq by a buf_16 from a nor3_2.
- phc waits for trk through dlygate4sd2_1 instead of dlygate4sd3_1, so that a decision at 10 mV reaches d before clk falls at ss, 1.08 V and 85 C.
- trk waits for phc through a buf_1 instead of dlygate4sd1_1, which starts the track phase about 0.14 ns earlier at ss. Under the drawn load the step testbench had put held 3.9 mV from the input at the end of the track phase at ss, against the project row's 3.75 mV.
- The slice's schematic carries the drawn clk and eq wiring as its estimate, and the step, history and decision testbenches load phc and eq with the other slices' drawn wiring and pins (benches/clock_load.spice). A unit test holds both to the extraction within 2 %.
- The logic's constraint counts d's largest delay from phc's delay at ss, 1.08 V and 85 C.

## Attempts

Decision testbench on the extracted slice, `signoff sim signoff/rimtrip_slice.toml decision`, one ngspice thread a run, 2026-12-23. Runs a1 and a2 placed the samples about tap 1 less the pedestal, as the decision testbench had before; from a3 on, about the balance point found by bisection.

| Run | Change | Wrong decisions tt / ss / ff | phc after clk tt / ss / ff | Last decision to clk's fall at ss |
|---|---|---|---|---|
| a1 | two buf_16 on phc and on eq, old layout | 0 / 7 / 0 | 0.99 / 1.47 / 0.75 ns | -0.18 ns (after buf_1) |
| a2 | as a1 with one buf_16 on eq, buses at the foot | 0 / 7 / 7 | 0.94 / 1.37 / 0.71 ns | -0.09 ns (after buf_1) |
| a3 | as a2, samples about the balance point | 0 / 0 / 0 | 0.94 / 1.37 / 0.71 ns | 0.001 ns (after buf_1); 7 wrong at ss, 1.08 V and 85 C, 0.16 ns late |
| a4 | as a3 with dlygate4sd2_1 before phc | 0 / 0 / 0 | 0.75 / 1.17 / 0.54 ns | 0.17 ns (after buf_1); none wrong at 85 C |
| a5 | as a3 with dlygate4sd1_1 before phc | 0 / 0 / 0 | 0.69 / 1.11 / 0.49 ns | 0.23 ns (after buf_1); held moved up to 2.7 mV at ff between phc's rise and the decision, 1.6 mV in a4 |
| a6 | a4 with trk waiting for phc through buf_1 | 0 / 0 / 0 | 0.75 / 1.17 / 0.54 ns | 0.37 ns at q1 |
| a7 | a6 with one buf_16 on phc (taken) | 0 / 0 / 0 | 0.76 / 1.18 / 0.55 ns | 0.27 ns at q1; 0.16 ns at 1.08 V and 85 C, none wrong there |

At ff in a2 the comparator balanced 8 mV below tap 1 in terms of held at phc's rise. The preamplifier follows the input while the switch tracks and has only a few hundred picoseconds to follow the pedestal when the switch opens, so samples placed about the tap lay 2 mV from the comparator's balance, and the memory left by eq decided them. The testbench therefore finds the balance point first, as the offset testbench does. a5 was not taken, because phc then rises only 0.17 ns after the switch's gate has fallen at ff. The step testbench at ss (schematic) gave held 10.4 mV from the input at the end of the track phase with the clocks of 8bf6fa4 under the drawn load, 3.9 mV with a4, 1.96 mV with a6 and 3.67 mV with a7, against the project row's 3.75 mV. a1 to a6 ran on 2026-12-23, a7 on 2026-12-24; in a7 no sample was wrong at either crossing of supply and temperature or at either passive crossing (schematic there).

The converter bench's plain and shifted ramps at ff (schematic, reltol 1e-3; a6 from `signoff sim` of the converter bench, the others from the same two decks with the clocks changed, run by ngspice alone, 2026-12-23 and 24) gave a shift flatness of 0.0527 LSB with a6, against the limit of 0.05 LSB and 0.0478 LSB for the design of 8bf6fa4 in the same way, and 0.0640 LSB with a6's phc after dlygate4sd3_1. With one buf_16 on phc (a7, taken) it gave 0.0362 LSB. The two drivers halve phc's edge without moving its delay. A sharper edge is not needed by any row, so a7 keeps the single buf_16, and its figures are those of the reference pages.
