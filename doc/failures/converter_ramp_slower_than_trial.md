# Converter and model benches: ramp slower than its trim trial

## Symptom

The first whole-converter run at 300 MS/s (tt, schematic, converter bench through signoff sim) stopped with "the ramp never ended before the run stopped", because its plain ramp reached code 0 seven samples before the run's last cycle, one short of the zero run. The held node of the converter crossed each level later than the ramp of the trim trial at the same trim, by 2 % at 200 MS/s (176.7 against 173.0 samples to 0.55 V) and by 5.7 % at 300 MS/s (184.1 against 174.2 samples). The shortfall grows evenly along the ramp, so it is a smaller slope and not a delay.

## Cause

The trim trial carries the held node's real load (the ladder, the 31 first stages and the wire) on the ramp node, but neither the sampler nor the clocked comparators. Something in the converter returns charge to the ramp node every cycle, and more than in proportion to the clock rate. The charge has not been located yet. A current of this kind that depends on the code would also bend the shift between the two ramps, so it is followed up with the shift flatness of the converter.

## Fix

Every converter run now carries 8 % of the trial's crossing time on top of its fixed margin of 6 cycles, which covers the 5.7 % at 300 MS/s, and every model bench run 3 % on top of its 8 cycles. The model bench's slow pair at ss (1.08 V, -40 C) with only its 8 cycles stopped with the plain ramp at 0.5353 V, 0.3 mV above trip 1, because its held node lagged the trial by 7 to 8 samples (1.5 %). A run that still ends too soon fails with "the run was sized too short".
