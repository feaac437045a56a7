# Offset sigma above its limit

## Symptom

With the StrongARM input pair directly on held, the offset testbench at ss, 1.08 V and -40 C gave a nominal offset of +86.2 mV and, over 30 mismatch samples, 73.4 to 98.5 mV with a sigma of 6.6 mV, against a limit of 4 mV and a target of 3 mV.

## Cause

The input pair alone accounted for 2.5 mV (5 um2 a device at 3.9 mV um). The comparator tripped 86 mV above tap 1 because of the kick on the held node described in "Decision row: no decision at 10 mV", so it decided while held was moving by tens of millivolts, and the threshold of each input device set both its current and the charge it drew. The minimum-size cross-coupled devices (0.2 um2) added their own mismatch as well.

## Two-stage preamplifier attempts

All figures are from the offset testbench at ss, 1.08 V and -40 C, 30 samples, on the two-stage preamplifier of "Decision row: no decision at 10 mV".

| Attempt | Sigma | Cause |
|---|---|---|
| rhigh loads 0.5 um wide in both stages, StrongARM pair 1 um / 0.26 um, latch NMOS 1.5 um / 0.18 um | 4.32 mV, samples from -13.9 to +5.0 mV | An rhigh pair of 0.5 um by 10 um matches only to 3.5 % in the kit's mismatch model, 1.9 mV at the input. |
| rppd first-stage loads, gain 3.0 | 3.68 mV | The second-stage pair (5.1 mV pair sigma) and the StrongARM each add about 1.5 mV after the preamplifier gain. |
| rhigh second-stage loads 1 um wide, StrongARM pair 1.5 um / 0.26 um, latch NMOS 2 um / 0.26 um | 3.11 mV | Samples 4 and 7 stay near -8 mV. Their first stage alone is off by -5.2 and -3.2 mV, and the rest comes from the second stage and the StrongARM. |
| first-stage loads 24 um instead of 21 um a segment, gain 3.4 | 2.90 mV | kept |

## Fix

The first-stage gain of 3.4 divides the mismatch of the second stage, and the gain of 5 to 7 up to the StrongARM divides that of the latch. With the testbench of the present comparator document the sigma is 2.9 mV over -8.3 to +4.3 mV.
