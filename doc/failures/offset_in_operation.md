# Comparator offset in operation: eq leaves the preamplifier little gain at phc's rise

## Symptom

The offset testbench used to bisect on one clock cycle from the DC operating point, where eq has not pulsed and both preamplifier stages have settled with their full gain. Read in operation instead (three cycles a trial at 200 MS/s through rimtrip_clocks, held from rimtrip_sampler, phc and eq loaded as in the converter), the drawn and extracted slice of 7dbd0f3 gave an offset sigma of 5.35 mV at ss, 1.08 V and -40 C (30 samples, -14.8 to +9.0 mV, `signoff sim signoff/rimtrip_slice.toml offset --samples 30`), against 4 mV.

## Cause

eq shorted both stages' outputs in every cycle, and at ss it ended 1.60 ns before phc rose. Each stage takes about 1.5 ns to build its gain again after a short: the first stage's output rose almost linearly for 1 ns after eq's end. At phc's rise the first stage had a gain of 1.07 and the two stages 1.24, against 1.84 and 4.92 with eq held low, so the second stage's and the StrongARM's mismatch reached the input almost undivided.

## Attempts

Figures at ss, 1.08 V and -40 C, extracted slice of 7dbd0f3, with comparator 1's devices changed in the extracted netlist or the clocks changed in rimtrip_clocks. G1 and G12 are the change of the first stage's and of the second stage's output difference at phc's rise over the change of held minus tap 1, between held 10 mV below and 10 mV above tap 1. The memory is the trip moved by a sample 20 mV (60 mV) lower just before, read the same way at the input (a copy of the offset testbench that reads the stage outputs, about 30 CPU s a run). The sigma is the offset testbench over the 30 fixed seeds of signoff, run by ngspice alone on the changed netlist.

| Change | G1 | G12 | Memory after 20 mV (60 mV) lower | Sigma |
|---|---|---|---|---|
| none (7dbd0f3) | 1.07 | 1.24 | -2.0 mV (-5.9 mV) | 5.35 mV |
| eq held low | 1.84 | 4.92 | -11.3 mV (-30.8 mV) | |
| eq after one dlygate4sd3_1, 0.65 ns wide, ending 1.98 ns before phc | 1.22 | 1.67 | -4.8 mV (-14.0 mV) | |
| eq after no dlygate4sd3_1, 0.24 ns wide | 1.85 | 4.41 | | |
| switches of one finger, 0.15 um by 0.4 um, in place of two of 1 um by 0.13 um | 1.45 | 2.60 | -9.5 mV (-25.9 mV) | |
| the same at 0.15 um by 0.2 um, 0.2 um and 0.4 um by 0.13 um | 1.15 to 1.29 | 1.47 to 1.95 | | |
| the second stage's switch alone | 1.84 | 3.36 | -12.0 mV (-29.5 mV) | |
| the first stage's switch alone (taken) | 1.09 | 1.92 | -2.8 mV (-15.9 mV) | 3.49 mV, 29 samples (one operating point failed) |
| the first stage's switch alone, eq after one dlygate4sd3_1 | 1.23 | 2.42 | -4.6 mV | 3.93 mV |
| second-stage pair 2 um by 1 um, 2 um by 0.5 um or 1 um by 0.5 um a device (4 um by 1 um built) | 1.19 to 1.29 | 1.15 to 1.70 | -1.7 to -1.9 mV | |
| both stages at twice the current from a bias resistor of half the length, loads of half the length | 1.08 | 1.56 | -4.3 mV at 60 mV | |
| the same with the tails and the bias diode twice as wide | 1.12 | 1.68 | -1.5 mV | |

A weaker or shorter eq, or eq on the second stage alone, keeps the gain only by keeping the last sample: G12 and the memory rise together, and a memory near 10 mV after a sample 20 mV lower would decide the decision testbench's alternating samples at 10 mV wrong. Twice the preamplifier current buys little, because the pairs leave weak inversion and the first stage's tail leaves saturation, so the gain without eq falls from 1.84 to 1.41. A smaller second-stage pair speeds the first stage but divides its own larger mismatch by no more gain.

With the first stage's switch alone, the first stage, which holds most of the last sample, is still cleared, and the second stage runs on through eq: its input is shorted, so it loses part of its output, but keeps the rest for a steady input.

## Fix

The second stage's equalizing switch is removed from rimtrip_comparator and from the slice's drawing. The offset testbench now reads the trip in operation (benches/offset.sp); it printed 5.35 mV on the drawing before.

Runs of the new drawing, extracted (`signoff sim signoff/rimtrip_slice.toml`, 2026-12-25, one thread a run):

| Figure | tt | ss | ff |
|---|---|---|---|
| offset in operation, 30 samples | | sigma 3.41 mV, mean -4.91 mV (63.7 CPU minutes) | |
| wrong decisions at 10 mV, of 20 | 0 | 0; 0 at 1.08 V and 85 C | 0 |
| decision at 10 mV | 0.568 ns | 1.018 ns; 1.091 ns at 85 C | 0.403 ns |

On the schematic (`signoff sim signoff/rimtrip.toml`, same day) the step testbench still counts 3, 3 and 3 wrong decisions, held_track_mv is 0.68, 3.48 and 0.44 mV, and the history testbench's trip shift rose from 0.94, 0.62 and 1.56 mV to 2.26, 1.85 and 2.81 mV at tt, ss and ff: the second stage keeps more of the last sample. Both rows were missed before and stay on signoff/pending; the offset row is in the specification, they are the project's. The 3 mV stretch is missed.
