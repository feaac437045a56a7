# CI over its time limit

## Symptom

The CI of c95323f did not finish within its 120 minutes; it was still in `make signoff` when it was stopped. The whole CI run of f7d1c1a on a clean clone here spent 6387 s (106 minutes) in the rimtrip configuration's spec check alone and had not finished its planted faults when it was stopped, against the 75 minutes aimed at (design review, DR35).

## Cause

The run was bound by CPU, not by its longest process. Its command benches alone took about 720 CPU minutes (the CPU times that they printed): the converter bench 87.5, 153.2 and 136.6 CPU minutes at tt, ss and ff and 29.6 at 300 MS/s, the model bench 94.3, 99.0 and 117.7. With the flow (18.5), the offset samples, the short benches and the planted faults the run came to about 800 CPU minutes on 8 cores. A simulated cycle of the long runs cost 1.6 to 1.9 times what it did in the CI of 6092c99 (72 minutes), after eq, the delay gate before phc and the sampler's stronger gate drivers added edges to every cycle. The trip sweeps at ss and ff ran at reltol 2e-4 and the model bench's slow ramps at 1e-4, because at 1e-3 Newton failed where the sampler's pump and switch gate move (failure notes "Converter bench: time step too small at ss" and "Model bench: time step too small at reltol 1e-3"); 1e-4 costs about 2.3 times and 2e-4 about 1.8 times the CPU of 1e-3 a cycle.

## Attempts

Each row names its run; the CPU times are of one ngspice thread on this machine, which was shared with other runs.

| Attempt | Run | Result |
|---|---|---|
| 1. A larger maximum time step in the trip sweep: 0.5 ns or 250 ps instead of 50 ps | copy sweep of taps 1 to 4 at ss, reltol 2e-4, from the CI's deck | 243.1 and 244.0 CPU s against 238.6; the step is set by the truncation error at the clock edges, not by the maximum; not taken |
| 2. The model bench's slow ramps at 2e-4 or 1e-3 instead of 1e-4 | first 120 cycles of the plain slow ramp at tt, ss and ff | 2.0 and 1.15 CPU s a cycle against 2.5; held at phc's edges within 0.03 mV (2e-4) and 0.1 mV (1e-3) of 1e-4 |
| 3. KLU instead of the default sparse solver at 1e-3 | the copy sweep of taps 9 to 12 at ff that stopped in the CI of da5e99e | stopped at the same instant, 468.5 ns |
| 4. cshunt 1e-17 or 1e-16 (0.01 or 0.1 fF from every node to ground) at 1e-3 | the same copy sweep | ran through in 156 and 152 CPU s, against 266 at 2e-4; trips within 0.29 mV of 1e-4 |
| 5. cshunt 1e-17 at 1e-3, the model bench's slow pair | whole slow ramps at ss from the CI's decks | both stopped, at 2598 and 2663 ns, "trouble with node refp"; with cshunt 1e-16 the plain ramp stopped at 288 ns |
| 6. cshunt 1e-17 at 1e-3 for the converter bench | `signoff sim` of the converter bench at ss | ran through: ramps 22.3 and 23.7 CPU minutes against 38.9 and 41.4 at 2e-4, copy sweeps 1.9 to 2.7 against 3.4 to 4.8, the sweep through the whole converter 18.6 against 36.3, the plain ramp at 300 MS/s 17.1 against 29.6; shift flatness 0.0287 LSB against 0.0277 at 2e-4 |
| 7. cshunt 1e-17 at 1e-3 for the model bench | `signoff sim` of the model bench at tt and ff | ran through; ramps 14.7 and 16.1 CPU minutes at tt and 17.2 and 18.3 at ff against 35.6 to 40.2 at 1e-4; shift flatness 0.0256 and 0.0355 LSB against 0.0227 and 0.0353; but the solved trip points lay 0.043 and 0.037 LSB rms from the swept ones against 0.016 and 0.029 at 1e-4 |

| 8. cshunt 1e-17 at 1e-3 for the converter bench at tt and ff | `signoff sim` | ran through: ramps 23.0 and 24.2 CPU minutes at tt, 28.5 and 29.5 at ff, copy sweeps 2.1 to 3.2, the sweep through the whole converter 20.7 and 22.1 against 39.2 at ff and 2e-4; shift flatness 0.0461 and 0.0478 LSB against 0.0468 and 0.0519 at 1e-3 without cshunt |
| 9. the model bench's slow pair at 2e-4 with cshunt | the ramps alone at tt and ff; `signoff sim` of the model bench at ss | ran through; 28.0 and 30.0 CPU minutes at tt, 30.8 and 32.3 at ff, 23.4 and 25.2 at ss, on a machine loaded with about 12 runs; shift flatness 0.0228, 0.0423 and 0.0360 LSB against 0.0227, 0.0418 and 0.0353 at 1e-4; trip points solved at ss 0.043 LSB rms from the swept ones |

## Fix

The converter bench's ramps and every trip sweep run at reltol 1e-3 with cshunt 1e-17 at every corner (python/rimtrip/bench.py, LONG_OPTIONS). The model bench's slow pair runs at 2e-4 with cshunt (python/rimtrip/model_bench.py), because at 1e-3 its ramps stopped at ss. Before the CI run each of these decks ran through once at its corner, the converter bench at tt, ss and ff and the model bench at ss in `signoff sim`, the model bench's slow ramps at tt and ff as the same decks run alone, and its trip sweeps at tt and ff in `signoff sim` at 1e-3; ngspice gives the same result for the same deck. The cause of the Newton failure was not found: cshunt moves where it happens, so a deck that passes here is known to pass only as it stands.

## The CI run after the change

The whole CI run on a clean clone of 42cbc7e here took 92.6 minutes (4789 s in the rimtrip configuration's spec check, then 718 s for its planted faults), against more than 106 minutes before, and ended green: `signoff run signoff/rimtrip.toml` SIGNOFF OPEN with only the rows on signoff/pending open, the slice run SIGNOFF PASS. The figures of the converter bench at every corner and of the model bench at ss equal those of the `signoff sim` runs of the same decks, and the model bench's flatness at tt and ff equals that of its ramp decks run alone. The model bench at ff started 25 minutes after the others, once earlier runs had ended, and set the end of the spec check. The solved trip points lie 0.038, 0.043 and 0.043 LSB rms from the swept ones at tt, ss and ff, against 0.016, 0.048 and 0.029 before: the slow pair at 2e-4 moved its held node by 0.06 mV at most, so most of that change is the trip sweeps' own error at 1e-3 (signoff/pending, sweep_tolerance). The run is still over the 75 minutes aimed at.

## The same work at half the speed (2026-12-23 and 24)

The CI of 3485440, whose long benches are those of 42cbc7e, did not finish within its 120 minutes. On this machine the same circuits now take about twice the CPU time they took when 42cbc7e was run: the step testbench of 8bf6fa4 took 179 CPU s at tt (`signoff sim`, 2026-12-24) against 59 to 67 s for the same circuits of da5e99e (2026-12-22), and the whole converter at tt runs at 10.5 to 11.5 CPU s a cycle (a ramp deck of the CI run of 4b94a32 run alone, 674 CPU s to 293 ns) against 5.3 s in the CI of 42cbc7e (21.6 CPU minutes for 245 cycles). The clocks of 4b94a32 add about 14 % a cycle to the whole converter (the first 12 cycles of a converter deck at tt, 188 against 166 CPU s with the clocks of 8bf6fa4, 2026-12-23), and the decision testbench under the converter's loads takes about 5 CPU minutes a run against 0.5 before. No steal time shows in vmstat. At these speeds the CI's long benches need about twice their 92.6 minutes, and no change of tolerance that keeps the rows' figures halves them; what would, such as the converter bench's trip sweeps served once for both benches or a shorter ramp head, changes the benches' method and is not done.

In the CI run on a clean clone of f7a2f24 here (2026-12-24), the three pump start-up runs (reltol 1e-4) and the slice's decision run with ss devices at 85 C (extracted slice) had not finished after signoff's default 30 minutes a run, because each got about a sixth of a core beside some fifty ngspice processes of the long benches; the slice run ended SIGNOFF FAIL on that alone. The short benches now get 90 minutes a run and the converter and model benches 300 minutes (signoff/rimtrip.toml and signoff/rimtrip_slice.toml). That run was still in its long benches 65 minutes after it started, and whether the whole CI fits its 120 minutes at this speed is not known; at twice the CPU time of 42cbc7e's long benches it would not.

## Cuts of 2026-12-24 and the CI run after them

CPU of single runs at tt here (decks of the CI run of f7a2f24 run by ngspice alone, four or five at once, 2026-12-24): the whole converter 184 CPU s for its first 20 cycles (about 9 s a cycle), 232 s with a largest step of 50 ps; one copy sweep (taps 1 to 4, 96 cycles) 323 s; the sweep through the whole converter 265 s for 20 cycles; the model bench's slow deck 151 to 187 s for 40 cycles at 2e-4 and 84 s at 1e-3 (87 s with the 50 ps step); a trim trial 3 s; the flow alone 2273 CPU s. KLU in place of the default solver gave 190 against 184 s (converter) and 152.6 against 150.9 s (slow deck), no gain. The step testbench of 8bf6fa4 took 154 CPU s (59 to 67 s on 2026-12-22).

Cuts taken in 0f30b6a: the model bench takes the converter bench's copy sweep at the same corner (both now approach each trial from a quarter LSB above; at tt the two approaches' trips differed by 0.21 mV rms in the CI run of f7a2f24); its slow pair runs at 1e-3; the converter's ramps and the slow pair have a largest step of 50 ps; the sweep through the whole converter covers taps 1, 13 and 29 and is interpolated in tap; the search is centred 4 mV below each tap with 9 steps.

The whole CI run on a clean clone of 0f30b6a here took 131 minutes (11:41 to 13:52; the rimtrip configuration's spec check 6735 s, its planted faults 1043 s) and failed. The copy sweep of taps 25 to 28 at ss stopped with "Timestep too small" (trouble with node refp) at its first setting and was not made again, so the converter and the model bench at ss gave no figures (the sweep's control loop prints on after a stop, and the error that the fallback reads held only the last 15 lines of the output; found in the CI run of 9236e68 from the folder's deck, which still held the first setting, and mended in python/rimtrip/spice.py); the model bench's shifted slow ramp at ss stopped at three settings and ended at 5e-4. The converter ramps took 44.8 and 46.6 CPU minutes at ff and 36.7 and 38.7 at tt, the plain ramp at 300 MS/s 23.8, the copies 3.5 to 5.6 each and the three-tap sweeps 13.2 and 14.3; the slow ramps 27.4 to 46.5. The slice run ended SIGNOFF PASS. The pedestal bend at ff read 18.9 mV/V against 10 in this run. Even without the ss failure the run was over its 120 minutes.

## The CI runs of 84f195e and 48e0429 (2026-12-24, evening)

On this machine that evening the step testbench of 8bf6fa4 took 78 CPU s at tt (`signoff sim`), against 179 s in the morning and 59 to 67 s on 2026-12-22.

The whole CI run on a clean clone of 84f195e was stopped by hand after 90 minutes, with the converter bench at ff and every other spec bench ended and the planted faults not yet run, because its trips at ss were wrong (failure note "Trip sweep: the first trial before the sampler's pump had started"). CPU a run in it: the converter's ramps 28.3 and 29.5 CPU minutes at tt, 23.8 and 25.3 at ss, 35.2 and 36.8 at ff (280 and 294 cycles), the plain ramp at 300 MS/s 18.9; the copy sweeps 2.2 to 3.6 each; the three-tap sweeps 9.3, 8.9 and 10.3; the slow ramps 19.4 and 20.5 at tt, 13.3 and 14.6 at ss (each with its stop at gear and its run with the trapezoidal rule), 22.2 and 23.8 at ff. The converter bench at ff set the end: its trim search ended about 10 minutes into the run, and its ramps then shared the cores with some twelve other runs.

The whole CI run on a clean clone of 48e0429 took 94 minutes (20:30 to 22:04) and ended green: `signoff run signoff/rimtrip.toml` SIGNOFF OPEN with only the rows of signoff/pending open, its planted faults 5 of 5 in 968 s, the slice run SIGNOFF PASS. Its copy sweeps of taps 1 to 4 and 5 to 8 at ss and the model bench's slow ramps at ss stopped once with gear and ran through with the trapezoidal rule. The converter bench at ff again set the end of the spec check.

## The CI run of 0e136f8 (2026-12-25)

The offset testbench now reads the trip in operation: seven trials of three cycles a sample where it took ten of one cycle. In `signoff sim` runs of the same day its 30 samples took 42.2 CPU minutes on the schematic and 63.7 on the extracted slice, beside other runs, against about 5 minutes on the schematic before. The whole CI run on a clean clone of 0e136f8 took 121 minutes (03:39 to 05:40): the rimtrip configuration's spec check 6265 s and its planted faults 961 s (5 of 5), SIGNOFF OPEN with only the rows of signoff/pending open, and the slice run SIGNOFF PASS. The converter ramps at ff were the last spec runs to end, at 43 CPU minutes or more each. The speed of the machine that morning was not measured on the step testbench of 8bf6fa4, so the run can not be set against the 94 minutes of 48e0429 bench by bench. It is over the 120 minutes.
