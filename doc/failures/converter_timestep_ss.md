# Converter bench: time step too small at ss

## Symptom

In the whole CI run on a clean clone of commit c9d45d8 (2026-12-21) the converter bench's plain ramp at ss, 1.08 V and -40 C stopped with "Timestep too small" at 501 ns, so codes, monotonic, span_converter and shift_flatness_converter got no value at ss, and `signoff run signoff/rimtrip.toml` ended SIGNOFF FAIL. The same bench at tt and ff ran through: all 32 codes, no reversal, shift flatness 0.0496 and 0.0456 LSB, span 122.7 and 132.3 samples, power 1.80 and 2.47 mW.

## Cause

Not found yet. The run is at reltol 1e-3 with gear integration (failure note "Converter bench: far over its CPU budget"). The design before the corners work ran through at ss in two whole CI runs. What changed since is the comparator (first-stage load 25 kOhm and input pair 3 um, a second stage of twice the current in 31 kOhm, a StrongARM pair of 1.04 um2) and the ramp (20 pF, twice the currents, an 80 um reset switch). The same failure stopped the whole converter at tt at 45 ns and 195 ns with the phc-pulse clocks that were tried for the step row.

## Attempts

| Attempt | Run | Result |
|---|---|---|
| 1. tt, phc-pulse clocks, extracted slices, gmin 1e-11 | first 260 ns of the plain ramp | ran through; the same deck without it stopped at 195 ns |
| 2. tt, phc-pulse clocks, extracted slices, reltol 5e-4 | first 260 ns | ran through, 12.4 CPU s a cycle |
| 3. tt, phc-pulse clocks, schematic slices, gmin 1e-11 | first 260 ns | stopped at 45 ns |

| 4. ss, the failing plain-ramp deck of the CI run (committed clocks, schematic slices), gmin 1e-11 | first 620 ns | ran through, 539 CPU s for 124 cycles (4.3 s a cycle) |
| 5. ss, the same deck at reltol 7e-4 | first 620 ns | ran through, 648 CPU s (5.2 s a cycle) |

The clocks and the sampler went back to their committed design after attempt 3, and the slice stays schematic in signoff/rimtrip.toml. Attempts 4 and 5 pass the instant where the CI run stopped, but neither has been run over a whole ramp at every corner, so the bench keeps its options until one has.

## What stays open

The converter rows at ss fail CI until the converter runs through there. The rows were met at ss before, so they are not moved to signoff/pending.
