# Equalized preamplifier: full-scale step

## Symptom

With both preamplifier stages shorted while eq is high, comparator 1 still decides wrong in 3 of 13 cases of the step testbench at tt and ff (schematic), so the project row step is missed.

## Cause

eq can only remove the state of the preamplifier outputs. If held is still far from the new input when eq falls, the first stage is released into the same large-signal recovery as before, because its input device turns fully on or off and its tail node must slew. With the sampler as it was before its rebuild, held is 76 to 78 mV above the input at eq's fall after the step down, even with eq falling 1.1 ns into the track phase at tt. With the sampler being rebuilt, held dips 48 to 52 mV below the input at phc's rise, which decides the step up wrong whatever the comparator does.

## Attempts

Every run is the step testbench on the schematic, one ngspice thread, in build/equalize/.

| Attempt | eq at tt | Sampler | step_errors tt / ff | held at eq's fall, step down | first stage at phc's rise, step down | Run |
|---|---|---|---|---|---|---|
| 1. no eq (design before the change) | | before rebuild | 3 / 3 (CI) | | +17.7 mV (tt) | base_step_tt |
| 2. eq from phc's fall through two dlygate4sd3_1, nor2b_1, buf_8; 2 um PMOS switches | falls 0.76 ns into the track phase, 1.79 ns before phc rises | before rebuild | 3 / 3 | +179 / +161 mV | +11.6 / +12.9 mV | step1_* |
| 3. as 2 with a third dlygate4sd3_1 and a nor3_1 that also ends eq when clk rises | falls 1.11 ns into the track phase, 1.45 ns before phc rises | before rebuild | 3 / 3 | +78 / +76 mV | +0.4 / +5.6 mV | step2_* |
| 4. as 3 | as 3 | being rebuilt | 3 / 3 | +49 / +58 mV | -15.5 / +3.3 mV | step3_* |

## What stays open

The row needs held within the preamplifier's linear range (a few tens of mV) when eq falls, and eq falling at least about 1.2 ns before phc rises. Neither sampler gives the first at tt, and ss was not run. Once the rebuilt sampler lands, the step testbench prints held_eq_down_mv and the delay of eq can be set from it.
