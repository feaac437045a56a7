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
| 6. the fast pair as two processes, one for each ramp, each from power-up with the logic in a one-ramp mode | whole runs | the longer of the two runs is about half a pair; taken |
| 7. xtrtol 7 in the converter deck | 60 ns, with and without one XSPICE bridge | an XSPICE instance in the deck set trtol to xtrtol (1 by default) and doubled the time points, 6347 against 3049 for 150 ns; with xtrtol 7 the counts and iterations are those of the deck without it; taken |
| 8. trtol 20 with gear | 60 ns | time points 1484 to 1000, iterations 6043 to 5143 (-15 %); not taken, because it loosens every node's error bound |
| 9. trapezoidal integration at reltol 1e-3, whole fast ramp at tt with the logic (after the held-node change) | whole run | stopped with "Timestep too small" at 55.7 ns; not taken |
| 10. slices as extracted from the drawn slice, at tt | first 260 ns | about 11 CPU s a cycle against 3.4, and "Timestep too small" at 195 ns with the phc-pulse clocks then tried; gmin 1e-11 ran through the 260 ns, reltol 5e-4 too at 12.4 s a cycle; not taken, the slice stays schematic in the converter |

## What was taken and what stays open

The converter bench runs at reltol 1e-3 with gear integration and xtrtol 7, and its plain and shifted ramps run as two ngspice processes at once. After the held node's capacitance was cut (failure note "Held node: capacitance that rises with voltage"), a ramp run at tt took 13.0 and 13.1 CPU minutes (232 and 245 cycles, signoff sim, 2026-12-21), within the 25 CPU minutes asked of it. The comparator gained a two-stage static preamplifier after the first attempts, and the whole converter with it and the logic costs about 6.5 CPU seconds a cycle at tt (a 42-cycle run took 301 CPU seconds with its operating point). A ramp run at tt is 245 cycles (plain) or 258 (shifted) from power-up, about 26 CPU minutes each, against 15 in the plan, so the CPU budget stays open on signoff/pending. At ss the converter runs at reltol 2e-4 (failure note "Converter bench: time step too small at ss"), and its ramps there took 33.7 and 34.7 CPU minutes (212 and 226 cycles, signoff sim, 2026-12-21). The model bench's slow ramps run at reltol 1e-4 and cost 35.4 to 60.2 CPU minutes each over the three corners (two whole CI runs, 2026-12-21).
