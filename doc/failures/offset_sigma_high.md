# Offset sigma above its limit

## Symptom

The offset testbench at ss, 1.08 V and -40 C gives a nominal offset of +86.2 mV and, over 30 mismatch samples, 73.4 to 98.5 mV with a sigma of 6.6 mV, against a limit of 4 mV and a target of 3 mV.

## Cause

The input pair alone accounts for 2.5 mV (5 um2 a device at 3.9 mV um). The comparator trips 86 mV above tap 1 because of the kick on the held node described in "Decision row: no decision at 10 mV", so it decides while held is moving by tens of millivolts, and the threshold of each input device sets both its current and the charge it draws. The minimum-size cross-coupled devices (0.2 um2) add their own mismatch as well. The share of each contribution has not been separated.

## Fix needed

The offset is remeasured once the kick on the held node is removed. If the sigma is still above 3 mV, the cross-coupled NMOS pair is the next candidate for a larger area.
