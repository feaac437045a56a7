# Shift flatness at ss: the sampler's pedestal bends where the PMOS switch turns on

## Symptom

After the held node's capacitance swing was cut to about 1 % (failure note "Held node: capacitance that rises with voltage"), the model bench's shift flatness met 0.05 LSB at tt and ff (0.0291 and 0.0289 LSB) but not at ss, 1.08 V and -40 C: 0.0692 LSB (whole CI run on a clean clone of c9d45d8, schematic). It had been 0.070 LSB at ss before the held-node change, so that change did not reach it. The converter bench's fast pair shows the same at ss: 0.0612 LSB (signoff sim, reltol 2e-4, schematic), against 0.0496 and 0.0456 LSB at tt and ff.

## Cause

The shift at ss does not fall steadily along the ramp, as a finite output resistance of the sink would make it: it dips to 1.840 LSB near 0.84 V and rises to 1.906 LSB near 0.64 V (held-node curves of that CI run). The same ss deck run again with the ramp node saved beside held (decks written outside the repository from that CI run's model bench, plain and shifted, reltol 1e-4, 23.6 and 25.3 CPU minutes) separates the two:

| Node, sampled at the rising edge of phc | Shift flatness | Mean shift |
|---|---|---|
| ramp node | 0.0249 LSB | 1.841 LSB |
| held | 0.0692 LSB | 1.871 LSB |

So the ramp meets the limit at ss, and the sampler adds the rest. Held minus the ramp node on the plain ramp is +2.5 mV from 0.98 to 0.84 V and falls to -4.7 mV at 0.54 V, with its knee between 0.8 and 0.65 V. The shifted ramp sits about 28 mV higher, so a pedestal whose slope changes by s across the span bends the shift by s times 28 mV; 24 mV/V gives 0.045 LSB.

The knee is where the thin-oxide PMOS half of the sampling switch turns on. A deck of the sampler alone at ss (input through the ramp side of the mux from 0.52 to 1.00 V in 13 steps of 20 cycles, held on a 1.3 pF cap_cmim, pedestal = held in the hold phase minus the input; written outside the repository, 2 to 9 minutes of wall time a run on a loaded machine, CPU time not taken) gives:

| Variant | Pedestal at 0.52 / 0.64 / 0.76 / 0.88 / 1.00 V (mV) | Swing of the pedestal's slope across the span |
|---|---|---|
| as built | 1.43 / 2.94 / 4.22 / 3.16 / 2.00 | 31 mV/V |
| NMOS switch and its dummy only | -0.78 / -0.68 / -0.20 / -0.22 / (does not track above 0.9 V) | about 7 mV/V up to 0.88 V |
| PMOS switch without its dummy | 3.55 / 5.68 / 7.76 / 7.44 / 6.76 | 33 mV/V |

With the PMOS off below about 0.55 V, the NMOS half alone is nearly flat; the PMOS switch adds about 4.3 mV of gate feedthrough at any level and another 3.6 mV of channel charge that rises from 0.52 to 0.76 V and then stays. A dummy's channel charge grows in a straight line with held, so no dummy size takes out that bend.

## Attempts

All on the sampler deck above at ss, 1.08 V, -40 C (schematic, 2026-12-21):

| Attempt | Swing of the pedestal's slope | Result |
|---|---|---|
| 1. PMOS dummy 4, 8, 12, 16 and 20 um instead of 6 um | 32, 31, 30, 30, 31 mV/V | adds a straight slope, leaves the bend |
| 2. NMOS dummy 12 um instead of 10 um | 30 mV/V | the same |
| 3. NMOS gate pull-down 4, 6 and 16 um instead of 8 um | 28, 29, 40 mV/V | a slower opening helps a little, a faster one hurts |
| 4. PMOS switch 8 um with a 4 um dummy | 28 mV/V | the same; the PMOS is needed for the top of the span at ss, where the NMOS alone stops tracking above 0.9 V |

None of them is taken. What would reach the bend is a PMOS that stays on across the whole span (a gate below vss) or a held node large enough to dilute it (1.5 pF more on held halves it but doubles the sampler's time constant, which the full-scale step can not afford; failure note "Full-scale step: comparator 1 keeps the last sample").

## What stays open

shift_flatness (slow pair, 0.0692 LSB) and shift_flatness_converter (fast pair, 0.0612 LSB) at ss stay on signoff/pending with these as their best figures; tt and ff are met.

With the model in place the same bend reaches the trip rows. In the CI run of 6092c99 the model bench at ss gave a slow-pair flatness of 0.0680 LSB and trip points solved within 0.101 LSB rms (0.167 LSB worst) of the swept ones, against 0.1. The solver's order does not help: orders 3 to 7 on the same histograms give 0.101 to 0.103 LSB. A shift that changes by a fraction e of alpha across the span bows the solved trips by about 2.9e LSB rms, and 0.068 LSB of 1.87 LSB is e = 0.036, or 0.105 LSB. trip_rms at ss stays on signoff/pending with this figure.

The sampler has since lost its PMOS half. The sampling switch is a thick-oxide NMOS alone on a clamped, tripled gate level (reference page "Sampler and clocks"). In the sampler deck at ss the change of the pedestal's slope fell from 31 to 20.9 mV/V (15.9 mV/V before the clamp was widened), still above the 10 mV/V that the shift needs, and the bend now sits at the bottom of the span instead of mid-span (failure note "Sampler: the NMOS-only switch on a clamped tripler"). The model and converter benches were not rerun with the new sampler, so the flatness figures above are those of the earlier design.
