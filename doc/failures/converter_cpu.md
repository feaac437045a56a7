# Converter bench: far over its CPU budget

## Symptom

The first 50-cycle run of the whole rimtrip_adc at tt (clocks, sampler, ramp and 31 comparators, no logic) took 16 CPU minutes, where the plan gives 15 CPU minutes to a whole fast pair of about 450 cycles. A later whole fast pair with the logic at tt stopped at its own one-hour time-out before it finished.

## Cause

ngspice spent 13 CPU seconds a cycle at reltol 1e-4. A run of the same 30 ns without the comparators took 7.2 s against 52 s with them, so 87 % of the time goes to the 31 dynamic comparators, which all regenerate and reset in every cycle whatever their input. Each cycle needs about 280 time steps, in two clusters after the clock edges.

## Attempts

| Attempt | Run (30 or 60 ns of the whole converter at tt, schematic) | Result |
|---|---|---|
| 1. maximum step 0.2 ns instead of 10 ps | 60 ns | rows halved, CPU 171 s to 154 s (-10 %) |
| 2. KLU solver | 60 ns | 219 s, 28 % slower |
| 3. device bypass | 30 ns | no change |
| 4. trapezoidal integration, trtol 20 or 30 | 30 ns | 1.3 to 2.2 times faster, but held at the sampling instants moved by up to 19 mV during start-up against the gear run, so not taken |
| 5. reltol 1e-3 for the converter run only | 30 ns | 2.4 times faster; taken |

## What was taken and what stays open

The converter bench runs at reltol 1e-3 with gear integration, and every other bench stays at 1e-4. The comparator then gained a two-stage static preamplifier (doc/comparator.md), which adds five MOS and four rppd instances to each of the 31 comparators. A whole fast pair at tt with that comparator (about 430 cycles, signoff sim of the converter bench) had not finished after 60 CPU minutes at reltol 1e-3, on a machine shared with six other runs, and was stopped. The model bench's slow pair at tt (about 1460 cycles of the clocks, the sampler, the ramp and 31 first stages at reltol 1e-4) stopped at its 60-minute limit as well.

Both benches now carry a 45-minute limit in the sign-off configuration, so that the whole run stays within CI's time budget, and every row that rests on them stands on signoff/pending. The next steps are a cheaper comparator for simulation time (fewer rppd instances in the preamplifier, whose compact model carries a thermal node each), a shorter head of the ramp, and a converter bench that runs its two ramps as separate processes from the same reset state.
