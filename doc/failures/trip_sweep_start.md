# Trip sweep: the first trial before the sampler's pump had started

## Symptom

In the CI run on a clean clone of 84f195e the converter bench at ss gave a worst DNL of 1.82 LSB from its swept trips and 58 samples of a 128-sample ramp off the model by up to 2 codes, and the model bench at ss solved trip points 0.29 LSB rms from the swept ones (0.023 and 0.016 LSB at tt and ff). The copy sweep of taps 29 to 31 at ss gave tap 29 a trip of 0.9167 V, 38 mV below its tap and 34 mV below its search centre, and the sweep through the whole converter moved every group above tap 13 by its difference at tap 29.

## Cause

A copy sweep starts from the operating point, with the sampler's pump still to charge, and its first trial came after 16 cycles. At ss the first trial of tap 29 (0.951 V) read held 67 mV below its level at phc's rise: the NMOS switch, whose gate was not yet boosted, had not brought held up to the top of the span. That trial decided low, and its held value stayed the lower bound of the bisection, because every later trial decided high. The lower taps pass through the switch with less gate drive and were not affected.

## Fix

The sweeps now start their trials after 28 cycles (python/rimtrip/trip_sweep.py, START_CYCLES). The same copy deck at ss, run alone (2026-12-24), gave tap 29 0.916676 V with 16 cycles and 0.948829 V with 24 and with 28, at 117, 126 and 132 CPU s. A trip that lies more than 5 mV outside the levels tried now fails the sweep, with a test on that run's figures.
