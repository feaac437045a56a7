# Comparator: offset over 4 mV at the hot and fast-passive crossings

## Symptom

The specification holds the offset sigma of the lowest tap to 4 mV at 1.08 V and the slow corner, and the offset bench meets it there (3.49 mV, 30 samples, extracted slice). `make crossing-benches` runs the same bench at the crossings, and three of the four miss 4 mV:

| Crossing | Offset sigma, 30 samples |
|---|---|
| ss, 1.32 V, -40 C | 3.30 mV |
| ff, 1.08 V, 85 C | 7.57 mV |
| ss devices, fast passives, 1.08 V, -40 C | 4.18 mV |
| ff devices, slow passives, 1.32 V, 85 C | 4.61 mV |

At ff, 1.08 V and 85 C the samples spread from -19 to +13 mV. With the second-stage pair of attempt 1 below, the offsets without mismatch stayed within 1.2 mV at ff (1.32 and 1.08 V) and at ff with slow passives.

## Cause

Not found yet. The first stage's gain is held near 1.8 by the held node's capacitance (failure note "Held node: capacitance that rises with voltage"), so the mismatch of the second stage and the StrongARM weighs more at the input than in the first design. At ff and 85 C the second stage's rhigh loads are at their lowest, and the StrongARM's input pair sits near 1 V with the lowest threshold, so its own offset is largest where the gain in front of it is smallest. The two variants below, which raise the second stage's gain and lower the StrongARM's input level, brought the figure at ff, 1.08 V and 85 C down by about a third, which supports that reading without closing it.

## Attempts

Copies of the work tree with the slice drawn and extracted, `signoff sim` offset over 30 samples.

| Attempt | ss, 1.08 V, -40 C | ff, 1.08 V, 85 C | Decision at ss | Result |
|---|---|---|---|---|
| 1. second-stage pair 4 um2 (failure note "Full-scale step: comparator 1 keeps the last sample", attempt 5) | 2.60 mV | 6.11 mV | 1.19 ns | no decision at ff with slow passives |
| 2. second-stage pair 2 um2, 31 kOhm loads (as built) | 3.49 mV | 7.57 mV | 1.16 ns | taken |
| 3. as 2, second-stage tail twice as wide | 3.39 mV | 5.48 mV | 1.17 ns | 0.3 mW more at tt |
| 4. as 2, second-stage loads 14 um instead of 9 um | 3.23 mV | 5.32 mV | 1.17 ns | |

## What stays open

The crossings are listed on signoff/pending with these figures. The binding row at ss, 1.08 V and -40 C is met.
