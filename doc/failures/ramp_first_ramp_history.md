# Ramp: the first ramp after a long park differs from the later ones

## Symptom

In a ramp-only run at tt of three slow ramps without a step, the second ramp lay up to 2.2 mV (0.15 LSB) above the first over the span, while the third matched the second within 0.01 mV. A plain ramp that starts from the parked state and a shifted ramp that follows it would show this as a flatness error.

## Cause

Three nodes did not return to their parked values within the 32 reset cycles. The cascode bias vcas took a kick of 8 mV from the reset edge through the cascodes' overlap and recovered slowly through a 1.3 uA diode. The precharge level dhi, at 2 uA, could not recharge the filter and sink gates (1.5 pF) in 160 ns. The filter resistor, cut off from dref during reset, kept a charge that depended on the last ramp.

## Fix

vcas has 2 pF and 3.8 uA, dhi carries 10 uA, and the filter resistor stays on dref through the reset. The same run now gives 0.03 mV between the first and second ramps (ramp-only three-ramp run at tt, schematic).
