# Converter bench: time step too small at ss

## Symptom

In the whole CI run on a clean clone of commit c9d45d8 (2026-12-21) the converter bench's plain ramp at ss, 1.08 V and -40 C stopped with "Timestep too small" at 501 ns, so codes, monotonic, span_converter and shift_flatness_converter got no value at ss, and `signoff run signoff/rimtrip.toml` ended SIGNOFF FAIL. The same bench at tt and ff ran through: all 32 codes, no reversal, shift flatness 0.0496 and 0.0456 LSB, span 122.7 and 132.3 samples, power 1.80 and 2.47 mW.

## Cause

Newton iteration fails at one point of the clock cycle with the slow devices at -40 C and reltol 1e-3. Every stop at ss fell 3.63 to 3.68 ns after a rising clock edge, that is 1.1 ns after the falling edge, where trk rises, the sampler's pump and level shifter switch and held joins the ramp again: 501 and 1056 ns in the CI run of c9d45d8 (plain and shifted), 446 and 1016 ns with gmin 1e-11 (attempt 6). It is the instant where the model bench stopped at 1e-3 (failure note "Model bench: time step too small at reltol 1e-3").

The sampler and the clocks alone show it. A deck of benches/sampler.sp with the input rising from 0.52 to 1.00 V over 3 us at reltol 1e-3 (written outside the repository, 1.5 to 3 minutes of wall time a run on a loaded machine, CPU time not taken) stopped at 901 ns, "trouble with node clk", and the same input falling stopped at 101 ns. The clocks without the sampler ran through, and so did the sampler with vbst from a source in place of its pump (a diagnosis only). At the stop trk is rising, pump_b falling, the flying capacitor's node pb falling from 1.9 V, and the level shifter's node lb and the switch's gate are kicked 0.17 and 0.09 V below ground. The device behind it was not isolated.

## Attempts

| Attempt | Run | Result |
|---|---|---|
| 1. tt, phc-pulse clocks, extracted slices, gmin 1e-11 | first 260 ns of the plain ramp | ran through; the same deck without it stopped at 195 ns |
| 2. tt, phc-pulse clocks, extracted slices, reltol 5e-4 | first 260 ns | ran through, 12.4 CPU s a cycle |
| 3. tt, phc-pulse clocks, schematic slices, gmin 1e-11 | first 260 ns | stopped at 45 ns |
| 4. ss, the failing plain-ramp deck of the CI run (committed clocks, schematic slices), gmin 1e-11 | first 620 ns | ran through, 539 CPU s for 124 cycles (4.3 s a cycle) |
| 5. ss, the same deck at reltol 7e-4 | first 620 ns | ran through, 648 CPU s (5.2 s a cycle) |
| 6. tt, ss and ff, committed design, gmin 1e-11 (signoff sim, whole runs) | whole ramps | tt and ff ran through with the CI figures (tt 19.1 and 20.7 CPU minutes); at ss the plain ramp stopped at 1016 ns and the shifted one at 446 ns |
| 7. the failing ss decks with itl4 100 instead of 10 | to 540 and 480 ns | passed those instants, but the sampler deck above stopped at 901 ns with itl4 100 and 400 alike |
| 8. the sampler deck at reltol 1e-3 with pivrel 1e-2, trtol 3 or abstol 1e-10 | 3 us | stopped at 901, 1331 and 31 ns |
| 9. the sampler deck at reltol 5e-4, 3e-4 and 2e-4 | 3 us | ran through |
| 10. the pump's two drivers sg13g2_inv_2 instead of inv_4, reltol 1e-3 | sampler deck rising, falling and at 0.9 V; whole converter at ss | the three sampler decks ran through, but the whole converter's plain ramp at ss stopped at 624 ns (1.75 ns after a rising edge), and vbst at ss fell from 1.87 to 1.75 V (startup), the mux at 0.76 V rose from 335 Ohm (reference page "Sampler and clocks") to 493 Ohm (sampler deck) and the step errors at ss from 6 to 8; not taken |
| 11. reltol 2e-4 at ss only, committed design (signoff sim, whole runs) | whole ramps at ss, 200 and 300 MS/s | ran through: at 200 MS/s all 32 codes, no reversal, span 130.1 samples (trim 9), power 1.28 mW, shift flatness 0.0612 LSB, 33.7 and 34.7 CPU minutes (212 and 226 cycles, about 9.4 s a cycle); at 300 MS/s all 32 codes, no reversal, span 137.6 samples (trim 15), 31.0 and 33.2 CPU minutes; taken |

The clocks and the sampler went back to their committed design after attempt 3, and the slice stays schematic in signoff/rimtrip.toml.

## Fix

The converter bench runs at reltol 2e-4 at the ss corners and at 1e-3 elsewhere (python/rimtrip/bench.py, converter_options). 2e-4 is the tolerance at which the model bench's slow pair ran past its own stops at ss (failure note "Model bench: time step too small at reltol 1e-3"), and the sampler deck and the whole converter at ss ran through with it. It costs 2.2 times the CPU of 1e-3 there: 34.7 CPU minutes for the longer ramp in signoff sim, where the plan gives 25 at tt; tt stays at 1e-3 (20.5 and 22.0 CPU minutes in the CI run below). The cause, a Newton failure at the trk edge with the slow devices at -40 C, was not found, so a tighter tolerance stands in for it. In the whole CI run on a clean clone of 435c00e the converter ran through at ss at 200 and 300 MS/s with the figures of attempt 11; its ss processes took 38.6 and 41.7 CPU minutes at the lower priority beside the model bench, and the whole run 73 minutes.

## With the 72 um gate pull-down

Once the switch's gate pull-down was widened to 72 um and trk_b came from an inv_8, two more runs stopped the same way in the whole CI run of da5e99e: the start-up deck at ss and reltol 1e-3 (940 ns, "trouble with node xclocks.clkb"), and the converter bench's copy sweep of taps 9 to 12 at ff and reltol 1e-3 (468 ns, at refp). The same copy sweep ran through at 2e-4 (266 CPU s) and at 1e-4 (319 CPU s), and the start-up deck at ss ran through at 1e-4 (254 CPU s, vbst settled at 139.4 ns). The start-up deck now runs at 1e-4 at every corner and the trip sweeps at 2e-4 at ss and ff (python/rimtrip/bench.py, sweep_options). The converter's ramps at ff still run at 1e-3, where they ran through in that run.

## cshunt at 1e-3 (2026-12-22)

With cshunt 1e-17 (0.01 fF from every node to ground) the whole converter bench ran through at ss and reltol 1e-3 in `signoff sim`: all 32 codes, no reversal, span 130.1 samples at trim 9, shift flatness 0.0287 LSB (0.0277 at 2e-4 in the CI run of f7d1c1a), its ramps in 22.3 and 23.7 CPU minutes against 38.9 and 41.4. The copy sweep that had stopped at ff ran through as well. The converter bench and every trip sweep now run at 1e-3 with cshunt at every corner (python/rimtrip/bench.py, LONG_OPTIONS), each deck having run through once in `signoff sim` before the CI run (failure note "CI over its time limit"). The Newton failure itself is not explained: the model bench's slow pair at ss still stops at 1e-3 with cshunt, at another instant for each value of it.

## What stays open

The cause of the Newton failure. The fast pair's shift flatness at ss, which was 0.0612 LSB when this note was opened, is 0.0277 LSB on the design as built (CI run of f7d1c1a); at ff it was 0.0519 LSB there and 0.0478 at 1e-3 with cshunt (`signoff sim`), so its margin is within the tolerance's spread.
