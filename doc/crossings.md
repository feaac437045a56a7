# Crossings

Each block's shortest bench runs once outside CI at the crossings that the specification's ranges allow: ss at 1.32 V and -40 C, ff at 1.08 V and 85 C, ss devices with fast passives at 1.08 V and -40 C, and ff devices with slow passives at 1.32 V and 85 C. `make crossing-benches` runs the offset, decision, step, heldcap and startup decks there through `signoff sim` (the supply crossings with `--at vdd`, the passive crossings through benches/crossings.toml), and the sampler deck through python/rimtrip/deck.py. `make crossings` runs the ramp's trim search at the corners and crossings.

The runs below are those of 2026-12-21 on the front end before the equalized preamplifier and the NMOS-only sampler, while signoff/rimtrip.toml carried the slice's layout, so offset, decision, step and heldcap simulated the extracted slice. The step and startup decks ran with the phc-pulse clocks that were tried for the step row and not taken (failure note "Full-scale step: comparator 1 keeps the last sample").

| Bench, figure | Limit | ss, 1.32 V, -40 C | ff, 1.08 V, 85 C | ss, fast passives | ff, slow passives |
|---|---|---|---|---|---|
| offset sigma, 30 samples | 4 mV at ss and 1.08 V | 3.30 mV | 7.57 mV | 4.18 mV | 4.61 mV |
| decision at 10 mV | 1.5 ns | 0.681 ns | 0.790 ns | 1.153 ns | 0.579 ns |
| step_errors | 0 | 3 | 3 | 9 | 3 |
| held capacitance swing | 1.5 % | 0.93 % | 1.27 % | 1.05 % | 0.97 % |
| pump start-up settle_ns | 1000 ns | 43.2 ns | 38.9 ns | 69.2 ns | not measured in this run (30.8 ns in an earlier run of the deck) |

The ramp's spans at the crossings are in the reference page "Ramp generator" (section "Results at the corners and crossings"), every one within 10 % of its target.

The sampler deck (benches/sampler.sp through python/rimtrip/deck.py, the same commands as the last loop of `make crossing-benches`, schematic, run on 2026-12-21 on the design as built, under 3 minutes of wall time each on a loaded machine):

| Sampler figure | Plan | ss, 1.32 V, -40 C | ff, 1.08 V, 85 C | ss, fast passives | ff, slow passives |
|---|---|---|---|---|---|
| switch and mux at 0.52 / 0.76 / 1.00 V (Ohm) | 1 kOhm | 207 / 247 / 244 | 380 / 329 / 273 | 671 / 876 / 439 | 256 / 230 / 201 |
| held minus input after opening at 0.52 / 0.76 / 1.00 V (mV) | | -0.11 / 0.82 / 2.04 | 1.02 / 2.02 / 2.54 | 2.08 / 4.75 / 2.20 | -0.94 / 0.45 / 1.72 |

The worst on-resistance, 876 Ohm at 0.76 V with ss devices and fast passives, is within the plan's 1 kOhm. The pedestal bows at mid-span only with ss devices at 1.08 V, as at the ss corner (failure note "Shift flatness at ss: the sampler's pedestal bends where the PMOS switch turns on").

The decision testbench under the converter's phc and eq loads (reference page "Comparator and slice") ran again at the crossings on the design as built (`signoff sim`, 2026-12-24). It decided every one of its 20 samples at 10 mV right at each: the decision took 0.535 ns with ss devices at 1.32 V and -40 C and 0.620 ns with ff devices at 1.08 V and 85 C (extracted slice), 0.629 ns with ss devices and fast passives and 0.263 ns with ff devices and slow passives (schematic), and 1.140 ns with ss devices at 1.08 V and 85 C, a row of the slice's configuration (extracted). The other decks were not run again there.

Two blocks miss at the crossings. The offset sigma exceeds 4 mV at three of the four (failure note "Comparator: offset over 4 mV at the hot and fast-passive crossings"), and the step bench misses as it does at the corners. Both are listed on signoff/pending. An earlier comparator, with a second-stage pair of 4 um2, lost every decision of the decision bench at ff with slow passives on its extracted slice, and the design as built was chosen to keep that crossing working.

## The front end with eq and the NMOS-only sampler

`make crossing-benches` was not run again on this front end. Two of its benches were run at the crossings on 2026-12-22, schematic:

| Bench, figure | Limit | ss, 1.32 V, -40 C | ff, 1.08 V, 85 C | ss, fast passives | ff, slow passives |
|---|---|---|---|---|---|
| pedestal deck, change of the pedestal's slope | 10 mV/V | 21.7 mV/V | 5.67 mV/V | 25.8 mV/V | 3.05 mV/V |
| pedestal deck, largest voltage across a thick oxide | 3.3 V | 3.33 V | 2.59 V | 2.74 V | 3.09 V |
| offset sigma, 30 samples (`signoff sim benches/crossings.toml offset --samples 30`) | 4 mV at ss and 1.08 V | | | 2.92 mV | 3.10 mV |

The offset at ff devices, 1.08 V and 85 C was run on the extracted slice as a row of the slice's configuration (`signoff run signoff/rimtrip_slice.toml` of 2026-12-22, 3.24 mV over 30 samples); the row was then taken out again, because its 30 extracted samples lengthen a CI run that is already near its time limit, and the figure is listed here instead. The pedestal deck ran through a copy of the sign-off configuration that adds it as a bench, 170 to 197 CPU seconds a run. With ss devices at 1.32 V a thick oxide sees 3.33 V, above its 3.3 V rating, because the clamp that holds vbst at ff and 1.32 V leaves it higher in the cold (failure note "Sampler: the NMOS-only switch on a clamped tripler"). The remaining crossings are listed on signoff/pending. Every offset figure on this page comes from the earlier offset testbench, which bisected one cycle from the operating point, where eq has not pulsed; the testbench that reads the trip in operation has not run at the crossings (signoff/pending, crossing_benches).
