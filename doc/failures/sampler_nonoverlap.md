# Sampler: switch opened after the comparators' clock

## Symptom

In the clocks and sampler check at tt the sampling switch's gate fell 363 ps after phc rose, so the comparators evaluated while held was still joined to the ramp.

## Cause

The gate's pull-down waited for the thick-oxide level shifter to flip, and trk_b, which starts it, also drove the pump's 0.5 pF flying capacitors and had a slow edge.

## Fix

The gate's pull-downs take the low-voltage clock phase directly and are twice the strength of the boosted pull-ups, and the pump has buffers of its own. The gate now falls 107 ps before phc rises at tt (clocks and sampler check, schematic). The margin at ss and ff is measured by the converter bench.
