# Preamplifier speed and power

## Symptom

The preamplifier does not follow a full-scale step of held within one track phase. In a variant of the decision testbench, held stays at refp for two cycles and steps to 10 mV below tap 1 at the start of the third track phase. At the third clock edge the first-stage output of comparator 1 is 62, 43 and 77 mV away from its settled value at tt, ss and ff, and q1 goes high at all three corners, where it must stay low. With a step of plus and minus 200 mV around tap 1 and with the 10 mV steps of the decision testbench the decisions are right.

The comparator also draws more than planned. comparator_fj is 155 fJ at tt, 26 uA a comparator at 200 MHz against about 20 uA in the plan, and 231 fJ (35 uA) at ff.

## Cause

The first-stage outputs carry 13 fF, most of it the gates of the second stage, which gives a time constant of 0.64 ns at tt and 0.69 ns at ss with 50 kOhm loads. The second-stage outputs carry 7 fF on 55 to 80 kOhm. A full-scale step saturates both stages, and two time constants of this size leave tens of millivolts after the 2.1 ns of a track phase. The StrongARM adds to it at reset, because the input device on the higher side releases more channel charge onto the second-stage output than the other one.

The first-stage tail carries 12.8 uA at tt and the second 4.3 uA, and the generator another 2.1 uA a comparator, because the gain and mismatch targets of "Offset sigma above its limit" set the load resistors and the rppd generator carries 27 % less current at ss than at tt.

## Fix needed

With twice the current in both stages and half the load resistance (34 uA at tt for the two stages), comparator 1 decides low after the same step at tt, ss and ff, with 3 to 4 mV of the step still left at the input. This would add about 0.6 mW to the converter at tt. A lower gain would shorten the time constants without more current but raise the offset sigma above 3 mV. The step is open until the converter's dynamic range at high input frequencies is specified.
