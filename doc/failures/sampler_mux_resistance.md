# Sampler: thin-oxide mux too resistive at the crossover

## Symptom

The sampler deck at ss, 1.08 V and -40 C measured 2.26 kOhm through the mux at 0.76 V with 30 um thin-oxide transmission gates, against 1 kOhm for the whole sampler. held then carried a 10 mV error that did not settle within a track phase.

## Cause

At ss and -40 C the thin-oxide NMOS with its gate at vdd and the PMOS with its gate at ground are both near threshold around 0.6 to 0.8 V (switch table).

## Fix

Each mux gate pairs a thick-oxide NMOS, whose gate a static level shifter holds at the boosted level while selected, with the thin-oxide PMOS. The deck now gives 190 to 335 Ohm through the mux and 250 to 530 Ohm through the sampling switch over 0.52 to 1.00 V.
