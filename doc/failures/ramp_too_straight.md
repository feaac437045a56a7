# Ramp: slow ramp too close to a straight line

## Symptom

With the model bench in place, the slow plain histogram read as from a straight ramp missed the swept trip points by 0.378 LSB at worst at tt (`signoff sim` of the model bench, schematic), against the 0.5 LSB that shows the ramp to be deliberately not linear. ramp_inl_lsb was 0.384 LSB in the same run.

## Cause

The sink bias starts at about 1.5 times its final current and settles with a time constant of 800 ns, which is 160 samples of a slow ramp that spends about 690 samples from release to trip 1. Most of the bend is over before the ramp reaches trip 31.

## Fix

In the slow setting the start level's mirror has 37 unit devices instead of 50, so the sink starts at about twice its final current (xmhi2 in netlist/rimtrip_ramp.spice). The fast setting is unchanged. The same bench then gave plain_worst_lsb 0.771 LSB and ramp_inl_lsb 0.797 LSB, with trim 5 and a span of 511 samples, shift flatness 0.0295 LSB (0.0291 before), and trip points solved within 0.046 LSB rms and 0.084 LSB worst (0.032 and 0.057 before). `make crossings` keeps every slow span within 10 % of 512 samples at the corners and crossings with trims 2 to 9 (reference page "Ramp generator").

In the CI run of 6092c99 plain_worst_lsb was 0.77, 0.61 and 0.67 LSB at tt, ss and ff, and the solved trip points were within 0.046, 0.101 and 0.025 LSB rms; the miss at ss is the shift flatness's (failure note "Shift flatness at ss: the sampler's pedestal bends where the PMOS switch turns on").
