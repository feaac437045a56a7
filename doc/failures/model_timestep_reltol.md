# Model bench: time step too small at reltol 1e-3

## Symptom

With the model bench at reltol 1e-3, both slow ramps at ss, 1.08 V and -40 C stopped with "Timestep too small ... trouble with node refp", the plain one at 631 ns and the shifted one at 756 ns, each about 1.1 ns after a falling clock edge with held near 1.0 V (signoff run of the model bench, schematic). The same deck stopped at the same instant with itl4 raised to 50.

## Cause

Newton iteration fails at that point of the clock cycle at the looser tolerance. The deck is the same at tt and ff, where it ran through. The device or node behind it was not isolated.

## Fix

The model bench runs at reltol 1e-4, as every short bench does. The same ss deck at 1e-4 ran past both instants to 700 ns. At tt, 1e-3 and 1e-4 gave flatness figures 0.001 LSB apart on the same slow pair (ramp reference page), so 1e-3 would otherwise have halved the run.
