# Trip sweep: a sampler copy misses the other comparators' kick

## Symptom

The trip sweep ran each slice through its own copy of the sampler, whose held node carried the slice's four comparators, the other 27 first stages (rimtrip_comparator_input), the ladder and the 90 fF wire estimate. `make replica-check` at tt (reltol 1e-3, trials approached from 3.75 mV above, as on a 128-sample ramp) placed the lowest slice's trips 0.31, 0.31, 0.32 and 0.43 mV above the same bisection through the whole rimtrip_adc, against 0.1 mV. With trips from these copies, the converter bench at tt (`signoff sim`, schematic) found 5 samples of each 128-sample ramp where the model's code differed from the transistors' against 4, every one of them a sample whose held lay 0.04 to 0.70 mV below its swept trip, so the transistors gave one code more.

## Cause

Held at the rising edge of phc is still moving, about 0.03 mV a picosecond, because the switch has just opened and the comparators start together. In the converter 31 StrongARMs kick their second stages as phc rises, and the kick reaches held through every first stage's input device. The copy's 27 first stages carry neither their second stages' load nor that kick.

## Attempts

| Attempt | Copy of the rest of held's load | Largest difference, lowest slice | CPU minutes a slice |
|---|---|---|---|
| 1 | 27 first stages, phc loaded with 7 fF for each comparator left out | +0.43 mV | 2.6 |
| 2 | as 1, with 3.5 and 14 fF a comparator on phc (its delay 624 and 664 ps against 635 ps in the converter) | held at the edge moves with the delay by 0.07 mV a ps, and matching the delay lifts the copy's trips, so phc timing is not the cause | 0.8 for 22 cycles |
| 3 | 27 whole comparators with their clock held low | +0.20 mV (+0.16 to +0.20) | 9.5 |

All three runs were at tt with the schematic. Attempt 3 shows that half of the difference is the static load of the second stages and the StrongARM gates, and the rest is the kick, which only clocked comparators give. With the clocked comparators a copy costs as much as the converter.

## Referring the copies to the whole converter

A sweep of all 31 trips through the whole converter, in four processes of eight consecutive trips, met the row at tt (1 and 0 samples differing, `signoff sim`, schematic), but at ss (reltol 2e-4) each process of seven or eight trips took 25 CPU minutes or more in a one-off run, about 110 for the sweep, too much for CI beside the rest. There the trips lay 1.6 to 2.7 mV below taps 25 to 31, against 9 to 11 mV at tt. Over the whole ladder at tt the copies lie 0.32 to 0.81 mV above the whole converter, rising towards the top, and within a group the difference changes by 0.2 mV at most. Applied to copies run at tt and to the earlier sweep through the whole converter, moving each group by its first trip's difference left every trip within 0.17 mV, and against that run's held samples and codes no sample of either ramp differed.

The converter bench therefore ran the copies and, beside them, one process through the whole converter that swept only the first trip of each group (taps 1, 5, 9, 13, 17, 21, 25 and 29). In the CI run of 6092c99 that process found taps 5 to 29 about 1.2 mV lower at tt than the sweep of consecutive trips had, and the model then differed from the transistors in 8 and 9 samples at tt and 21 and 21 at ff, against 4. Tap 1, whose trial follows the trial of tap 29 at a higher level, agreed within 0.1 mV. The comparator remembers the sample two before the judged one (the preamplifier's memory of the full-scale step bench): a trial that follows one 60 mV lower reads about 1.2 mV low, while the sweep of consecutive trips, whose trials follow one 15 mV lower, agreed with the ramp's codes. A sweep is only as good as the history of its trials, which should be that of a falling ramp.

## Attempts on the model rows

| Attempt | Trips of the converter bench | Samples differing, plain and shifted | Run |
|---|---|---|---|
| 1 | sampler copies | 5 and 5 at tt | `signoff sim`, tt |
| 2 | 31 trips through the whole converter, consecutive taps | 1 and 0 at tt | `signoff sim`, tt, twice |
| 3 | copies moved by a sweep of one trip a group through the whole converter | 8 and 9 at tt, 21 and 21 at ff | CI of 6092c99 |

The bench as committed is attempt 3, and the model_samples row stays on signoff/pending. The next step is a sweep whose every trial comes after samples above it, as on a falling ramp, through the whole converter for the reference trips.
