# Ramp: uneven trim steps and too little range at ff

## Symptom

With each trim leg a single wide device, the fast span jumped from 149 to 114 samples between trims 7 and 8 at tt, so no trim came within 10 % of 128 samples. After the legs were made of unit devices, trim 0 at ff, 1.32 V and 85 C still gave 103 samples, too fast.

## Cause

The legs' narrow and wide devices had different thresholds, so the binary weights were not binary. The fixed leg of 10 units and a 4-unit reference left no trim code with less current than ff needs.

## Fix

Every sink leg and reference leg is built from one unit device (2 um by 4 um, with a 2 um by 2 um cascode), with 5 fixed units and 1, 2, 4 and 8 trimmed units against a 3-unit reference (15 in slow mode). The ramp deck at ff, 1.32 V and 85 C then trims to 136 samples fast (trim 2) and 532 slow (trim 2).
