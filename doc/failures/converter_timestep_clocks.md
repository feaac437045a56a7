# Converter bench: time step too small after the clocks' change

## Symptom

In the whole CI run on a clean clone of 4b94a32 (2026-12-24, stopped by hand once this was seen) both ramps of the converter bench at ss, 1.08 V and -40 C stopped with "Timestep too small; time = 2.90665e-08, timestep = 1.25e-21: cause unrecorded", at reltol 1e-3 with cshunt 1e-17. The converter's other decks had passed that point: the fast pairs at tt and ff, the plain ramp at 300 MS/s and the sweep through the whole converter at ss.

## Cause

29.07 ns lies in the fifth cycle, while phc rises (0.79 V of 1.08 V) and every StrongARM starts to decide. held is still at 0.09 V, because the pump has not yet lifted the switch's gate, so all 31 comparators decide the same way at the same instant, and q of each latch is kicked 8 mV below ground. Before the change of clocks phc rose in about a third of the time into a tenth of the load. ngspice records no node for the stop: the step is cut by the truncation error, not by a failed Newton iteration. The device behind it was not isolated.

## Attempts

The plain ramp's deck from the CI run at ss, run by ngspice alone with only its options changed, to 40 ns (the same time steps as the whole run up to there), 2026-12-24:

| Run | Change | Result |
|---|---|---|
| v0 | none | stopped at 29.07 ns |
| v1 | cshunt 1e-16 | ran through |
| v2 | reltol 5e-4 | ran through |
| v3 | gmin 1e-11 | stopped at 24.10 ns |
| v4 | maxord 2 | stopped at 29.07 ns |
| v5 | abstol 1e-11 | ran through |
| v6 | logic inputs read with thresholds at 0.4 and 0.6 vdd in place of 0.5 vdd | stopped at 29.07 ns |
| w1 | cshunt 1e-16 in the converter's decks at every corner, whole runs from the CI run's decks | the shifted ramps at tt and ss stopped at 293.5 and 299.1 ns, and the plain ramp at 300 MS/s and ss at 13.25 ns |
| w2 | the plain ramp at 300 MS/s and ss at 1e-17, whole run | stopped at 329.9 ns, a point it had passed in the CI run only because that run was stopped first |

Every stop, at tt, at ss and at 300 MS/s, fell 1.0 to 1.6 ns after clk's rise, as phc rose, in a cycle where held lay outside the ladder (before the pump had started, or in the ramp's head above refp), so that all 31 comparators decided alike.

## Fix

As in the earlier stops (failure notes "Converter bench: time step too small at ss" and "CI over its time limit"), a small change of the options moves the stop rather than removing it. Every long run that stops with "Timestep too small" is therefore made again from its start, with the trapezoidal rule (added later, last section), with each other shunt of 1e-17, 1e-16 and 3e-17, and last at half its tolerance (5e-4 for the converter's decks and the trip sweeps, 1e-4 for the model bench's slow pair) (python/rimtrip/spice.py, fallback_decks). The figures are those of the run that ends, the bench's output names the setting it took, the CPU time counts every try, and a run that stops at every setting fails the bench. The converter's decks keep cshunt 1e-17 first. Whether every deck of the CI ends within these settings is known only from the CI run.

In the CI run on a clean clone of f7a2f24 (2026-12-24, read from its run folders 100 minutes after it started, before it ended), the ss pair stopped at 29.07 ns with 1e-17 and went on with 1e-16. The shifted ramp then stopped at 299.1 ns with 1e-16 and at 19.10 ns with 3e-17, and was running at reltol 5e-4. The plain ramp at 300 MS/s stopped at 329.9 ns with 1e-17 and at 13.25 ns with 1e-16, as in w1 and w2, then at 179.8 ns with 3e-17, and was running at reltol 5e-4 two hours after the run started. One copy sweep of the model bench at ff (taps 17 to 20) stopped at 448.3 ns with 1e-17 and went on with 1e-16. No other run had stopped 100 minutes after the run started. At reltol 1e-3 the whole converter at ss with these clocks thus stopped at every shunt tried in two of its three decks; what 5e-4 costs there a cycle was not measured.

Two hours and ten minutes after the run started, both ramps at tt stopped with 1e-17 as well, at 943.5 and 998.5 ns of about 1230, and started again with 1e-16, at which the shifted ramp had stopped at 293.5 ns in w1. A stop late in a ramp costs the whole ramp again, so at this machine's speed the converter bench cannot end within the CI's time this way. What is left to try is the cause itself, for which the stops point to phc's rise: phc's edge on one buf_16 into about 1 pF is slower than with the 100 fF estimate of before (its rise time in the converter was not measured), and two buf_16 (run a6 of the failure note "Clocks under the drawn slices' load") ran the converter bench at ff through but put its shift flatness at 0.0527 LSB.

## The largest time step (2026-12-24)

The plain ramp's deck at ss from the CI run of f7a2f24, reltol 1e-3, cshunt 1e-17, run by ngspice alone to 31 ns with its output from 25 ns (ngspice's largest step then 0.12 ns), stopped at 9.097 ns, twice alike. The two accepted time points before it lay 0.12 ns apart across phc's rise, over which every StrongARM's outer node fell from 1.06 to 0.48 V.

| Run | Change | Result |
|---|---|---|
| a8 | itl4 100 | stopped at 9.097 ns |
| a9 | the logic's input thresholds at 0.43 and 0.65 V | stopped at 9.097 ns |
| a10 | the comparators' outputs taken off the logic's inputs | stopped at 9.097 ns |
| a11 | the logic replaced by fixed levels on its outputs | ran through |
| a12 | reltol 5e-4 | ran through |
| a13 | largest step 50 ps | ran through, 79.9 CPU s |
| a14 | the CI's own decks at 1 ns and 50 ps: ss at 1e-17 to 40 ns, 300 MS/s at 1e-16 to 20 ns | all four ran through, so the CI's stops at 29.07 and 13.25 ns did not repeat in the shorter runs |

The converter's ramps and the model bench's slow pair now run with a largest step of 50 ps (python/rimtrip/bench.py, MAX_STEP), which cost 1.17 times the CPU a cycle on the first 20 cycles at tt (232 against 198.5 CPU s, different machine loads). The trip sweeps had always run with it and still stopped now and then. In the whole CI run on a clean clone of 0f30b6a the converter's ramps at tt, ss and ff and at 300 MS/s ran through without a fallback, but the model bench's slow ramps at ss stopped at 525.9 and 565.9 ns with 1e-17, the shifted one again at 1796 and 170.9 ns and ended at 5e-4, and the copy sweep of taps 25 to 28 at ss stopped with "trouble with node refp" at its first setting and was not made again, which failed the converter and model benches at ss (next section). The cause is still not found.

## The trapezoidal rule as the first fallback (2026-12-24)

The copy sweep of taps 25 to 28 at ss, made by the bench's own code with the corner's models and run by ngspice alone, stopped at 186.0 ns ("trouble with node refp", 72 CPU s), 1.05 ns after clk fell, where trk rises. Five single changes of that deck all ran through:

| Run | Change | CPU s | Trips of taps 25 to 28 (V) |
|---|---|---|---|
| b1 | no cshunt | 138 | 0.890297, 0.904890, 0.918905, 0.934420 |
| b2 | method=trap | 103 | 0.890404, 0.905007, 0.918824, 0.934422 |
| b3 | largest step 20 ps | 162 | 0.890226, 0.904763, 0.918770, 0.934364 |
| b4 | refp's 10 Ohm as rsil instead of rppd | 141 | 0.891488, 0.906065, 0.920769, 0.935557 |
| b5 | vntol 1e-5, abstol 1e-10 | 135 | 0.890270, 0.904943, 0.918893, 0.934417 |

The trapezoidal rule changed the trips by 0.12 mV at most against the gear runs b1, b3 and b5 and took the least CPU. A run that stops is now made again first with the trapezoidal rule, then with the other shunts, then at the tighter tolerance (python/rimtrip/spice.py). The cause of the stops is still not found, and whether every deck of the CI ends within these five settings is known only from the CI run.

In the CI run on a clean clone of 9236e68 (2026-12-24, stopped by hand after 52 minutes) the model bench's slow ramps at ss stopped at 525.9 and 565.9 ns with cshunt 1e-17, as in the CI run of 0f30b6a, and went on with the trapezoidal rule. The copy sweep of taps 25 to 28 at ss stopped at 186.0 ns, as in the run alone, but was not made again: its deck in the run folder still held the first setting. The trip sweeps' .control loop goes on printing a line for each trial after the transient has stopped, and the error that timed_run reads for "Timestep too small" held only the last 15 lines of ngspice's output. The same code ran in the CI of 0f30b6a, so that run's copy sweep also stopped at its first setting alone, not at four. The error now carries the line of the first fatal message as well (python/rimtrip/spice.py, first_line), with a test of a stop followed by 40 lines of the loop.
