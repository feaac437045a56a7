# Shift flatness at tt and ff: held still moves when phc rises

## Symptom

With the NMOS-only sampler on the clamped tripler, the model bench's shift flatness at ss fell from 0.068 to 0.019 LSB and its trip points came within 0.020 LSB rms, but at tt and ff the flatness rose from 0.030 and 0.029 LSB to 0.076 and 0.079 LSB, and the solved trip points lie 0.149 and 0.163 LSB rms from the swept ones (whole CI run on a clean clone of e698dc9, schematic, model bench at reltol 1e-4). The converter bench's fast pair at tt gives 0.054 LSB, against 0.0546 LSB with the earlier sampler.

## Cause

The ramp curves, the trip sweeps and the model all read held at phc's rising edge. There held is still moving, because the switch's dummy takes back the channel charge over about 0.5 ns after the switch has opened. The step testbench puts held 34, 15 and 50 mV below its settled level at phc's rise at tt, ss and ff, and the history testbench finds comparator 1's trip 53 mV below tap 1 at ff in terms of held at that edge. A value read on that slope depends on when the switch opens, and the switch opens earlier for a higher held (its gate falls through held plus a threshold), so the read value bends with the level. At ss phc rises later against the switch's edge, held is closer to its settled level, and the flatness is met. The pedestal deck reads held late in the hold phase, where the dummy has settled, and does not see this.

## Fix

The switch's gate is now pulled down by a 72 um thick NMOS from an inv_8, so the switch opens within about 0.3 ns, the dummy's driver is four times as strong, so the dummy's gate finishes within about 0.5 ns of the switch opening, and phc waits for trk through dlygate4sd3_1. Held is within 2.7 mV of its settled level when phc rises after a sample near tap 1 (copies of the step testbench, schematic, 2026-12-22). In the whole CI run on a clean clone of da5e99e the slow pair's shift flatness is 0.0227, 0.0418 and 0.0353 LSB at tt, ss and ff, the fast pair's 0.0468 and 0.0277 LSB at tt and ss, the solved trip points 0.016, 0.048 and 0.041 LSB rms, and the plain histogram read as a straight ramp 0.86, 0.83 and 0.73 LSB from the swept trips, so these rows are met at every corner where they ran. The converter bench at ff stopped in a trip sweep in that run (failure note "Converter bench: time step too small at ss") and gave no fast-pair figure there. At ss the flatness rose from 0.019 to 0.042 LSB (slow pair) and from 0.012 to 0.028 LSB (fast pair); its cause was not isolated.

The steps that led to this design are in the failure notes "Equalized preamplifier: full-scale step" (runs s1 to s5) and "Sampler: the NMOS-only switch on a clamped tripler" (attempts 12 to 15).

## Attempts before the fix

None on the flatness itself. Two changes that bring held to its settled level by phc's rise were run on the step testbench and the pedestal deck (failure notes "Equalized preamplifier: full-scale step" and "Sampler: the NMOS-only switch on a clamped tripler"): a dummy driven from the switch's own gate (held settled within about 0.2 ns of phc's rise at tt, but the pedestal's bend doubled to 27 and 52 mV/V at tt and ss), and phc waiting for trk through dlygate4sd3_1 (held within 2 to 8 mV at phc's rise, but only 1.19 ns from phc's rise to the logic's capture at ss, against the extracted slice's 1.24 ns decision at 10 mV). Neither was taken.

## What stays open

The fast pair's flatness at ff is to be read from the next whole CI run. The fast pair's flatness at tt (0.0468 LSB) leaves little margin.
