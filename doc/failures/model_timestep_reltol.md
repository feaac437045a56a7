# Model bench: time step too small at reltol 1e-3

## Symptom

With the model bench at reltol 1e-3, both slow ramps at ss, 1.08 V and -40 C stopped with "Timestep too small ... trouble with node refp", the plain one at 631 ns and the shifted one at 756 ns, each about 1.1 ns after a falling clock edge with held near 1.0 V (signoff run of the model bench, schematic). 1.1 ns after the falling edge of clk is where trk rises: the sampler's pump and level shifter switch and held joins the ramp again.

## Cause

Newton iteration fails at that point of the clock cycle at the looser tolerance. The node that ngspice names moves with the deck (refp, or clk once refp is fed straight from its source), and the stop always falls 1.1 ns after a falling clock edge. The device behind it was not isolated.

## Attempts

Each attempt is the plain ss deck of the model bench (schematic, one ngspice process, run to 800 ns unless it stopped), except the last, which ran the whole bench.

| Attempt | Result |
|---|---|
| itl4 = 50 | stopped at the same instant, 631 ns |
| abstol 1e-14 | stopped at 661 ns |
| gmin 1e-15 | stopped |
| reltol 5e-4 | stopped at 676 ns |
| vntol 1e-7 | stopped at 181 ns |
| chgtol 1e-16 | had reached 656 ns when the run was ended; not decided |
| rshunt 1e9 instead of 1e12 | stopped at 556 ns |
| a wire estimate on the reference nodes (45 fF on refp, 15 fF on the bottom of the ladder) | stopped at 251 ns |
| 2 pF of cap_cmim on each reference node | stopped at 626 ns |
| the 10 Ohm rppd of each reference replaced by rsil | stopped at 621 ns |
| each reference fed straight from its source (a diagnosis only) | stopped at 536 ns, "trouble with node clk" |
| reltol 2e-4 | ran to 800 ns in 505 CPU s, about 0.86 times the cost of 1e-4 at ss |
| trapezoidal integration at 1e-3 | ran to 800 ns at ss in 199 CPU s, but the whole bench then stopped at tt (plain ramp, 1118 ns), ss (plain 1206 ns, shifted 783 ns) and ff (plain 460 ns), each "trouble with node refp" (signoff sim of the model bench and make reltol-case, 2026-12-21) |

## Fix

The model bench runs at reltol 1e-4 with gear, as every short bench does. The same ss deck at 1e-4 ran past both instants, and whole slow pairs at 1e-4 ran to their end at tt, ss and ff in the two whole CI runs of 2026-12-21 (35.4 to 60.2 CPU minutes a ramp). An earlier whole CI run had stopped the ff pair at the bench's 90-minute limit while the converter's runs took an equal share of the cores, so the converter's runs now run at a lower priority. At tt, 1e-3 and 1e-4 gave flatness figures 0.001 LSB apart on the same slow pair (ramp reference page), so 1e-3 would otherwise have cut the run to about 0.4 of its cost. The cost of 1e-4 stays on signoff/pending (converter_cpu, ci_time).

## With cshunt (2026-12-22)

cshunt puts a small capacitor from every node to ground, and with 1e-17 (0.01 fF) a converter copy sweep that had stopped at 1e-3 at ff ran through (failure note "CI over its time limit"). The slow pair at ss did not: at 1e-3 with cshunt 1e-17 the plain and the shifted ramp stopped at 2598 and 2663 ns, and with 1e-16 the plain ramp stopped at 288 ns, each 0.56 ns after a rising clock edge with "trouble with node refp" (decks of the CI run of f7d1c1a with only the options changed, one ngspice thread, 707, 715 and 73 CPU s). At 1e-5 the transient operating point itself failed. At 2e-4 with cshunt 1e-17 both ramps ran to their end (1380 and 1526 CPU s on a loaded machine), and the model bench now runs its slow pair there at every corner, about 0.8 times the CPU of 1e-4 a cycle.
