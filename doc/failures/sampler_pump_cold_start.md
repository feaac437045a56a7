# Sampler: boosted level stalls at ss and -40 C

## Symptom

In the sampler deck at ss, 1.08 V and -40 C the boosted level vbst reached only 1.22 V, the sampling switch stayed off (1e12 Ohm) and held never rose above 0.43 V. The pump's flying node pa swung between 0.35 V and 1.65 V instead of vdd and 2 vdd.

## Cause

The doubler's cross-coupled charging switches were thick-oxide NMOS. Their gate is the other flying node, which starts near vdd, so the overdrive at start-up is a few hundred millivolts, under the thick-oxide threshold when cold. The pump never bootstraps itself up.

## Fix

The pump's four devices are thin oxide, with the PMOS bulks on vbst, so each device sees at most vdd between any two terminals once the pump runs and only the junctions see 2 vdd. vbst now reaches 1.90 V at ss and -40 C (pump check deck, schematic). A thin-oxide PMOS was also put beside the sampling switch for the top of the span.
