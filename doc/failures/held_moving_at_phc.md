# Shift flatness at tt and ff: held still moves when phc rises

## Symptom

With the NMOS-only sampler on the clamped tripler, the model bench's shift flatness at ss fell from 0.068 to 0.019 LSB and its trip points came within 0.020 LSB rms, but at tt and ff the flatness rose from 0.030 and 0.029 LSB to 0.076 and 0.079 LSB, and the solved trip points lie 0.149 and 0.163 LSB rms from the swept ones (whole CI run on a clean clone of e698dc9, schematic, model bench at reltol 1e-4). The converter bench's fast pair at tt gives 0.054 LSB, against 0.0546 LSB with the earlier sampler.

## Cause

The ramp curves, the trip sweeps and the model all read held at phc's rising edge. There held is still moving, because the switch's dummy takes back the channel charge over about 0.5 ns after the switch has opened. The step testbench puts held 34, 15 and 50 mV below its settled level at phc's rise at tt, ss and ff, and the history testbench finds comparator 1's trip 53 mV below tap 1 at ff in terms of held at that edge. A value read on that slope depends on when the switch opens, and the switch opens earlier for a higher held (its gate falls through held plus a threshold), so the read value bends with the level. At ss phc rises later against the switch's edge, held is closer to its settled level, and the flatness is met. The pedestal deck reads held late in the hold phase, where the dummy has settled, and does not see this.

## Attempts

None on the flatness itself. Two changes that bring held to its settled level by phc's rise were run on the step testbench and the pedestal deck (failure notes "Equalized preamplifier: full-scale step" and "Sampler: the NMOS-only switch on a clamped tripler"): a dummy driven from the switch's own gate (held settled within about 0.2 ns of phc's rise at tt, but the pedestal's bend doubled to 27 and 52 mV/V at tt and ss), and phc waiting for trk through dlygate4sd3_1 (held within 2 to 8 mV at phc's rise, but only 1.19 ns from phc's rise to the logic's capture at ss, against the extracted slice's 1.24 ns decision at 10 mV). Neither was taken.

## What stays open

shift_flatness and trip_rms at tt and ff, and plain_worst at ff (0.486 LSB against at least 0.5), stand on signoff/pending. A switch without a dummy leaves held quiet once the switch is off, at the cost of a pedestal of a few tens of mV that is the same at every level to first order; it was not simulated.
