# Sampler: the NMOS-only switch on a clamped tripler

## Symptom

The sampler was rebuilt around a thick-oxide NMOS switch on a tripled and clamped gate level, to take out the bend of the pedestal that the thin-oxide PMOS half of the switch caused at ss (failure note "Shift flatness at ss: the sampler's pedestal bends where the PMOS switch turns on"). In the design as taken the change of the pedestal's slope over 0.52 to 1.00 V meets 10 mV/V with ff devices only, and is 14.3 mV/V at tt and 20.9 mV/V at ss, 1.08 V and -40 C. The tripler draws 2.75 times the supply current of the doubler at tt, and with ss devices at 1.32 V a thick oxide sees 3.33 V.

## Attempts

All runs are the sampler deck (benches/sampler.sp, nine levels, held loaded with the real first stages), schematic, 2026-12-22. The first runs used 31 first stages, the later ones 30 first stages and one whole comparator (comparator 31), which the sign-off command needs to include the comparator's netlist. Supply is the sampler's own supply current. The design of the previous commit, in the same deck at tt, gives a bend of 19.2 mV/V and 154.6 uA.

| Attempt | Change | ss: bend, vbst, switch and mux, supply | tt: bend, vbst, supply | ff and crossings |
|---|---|---|---|---|
| 1 | tripler with 1 pF flying capacitors, two 2 um clamp diodes, a thick pmos pull-up switched by the second stage's flying node | held did not track: the gate reached 0.4 V within the track phase, vbst 2.88 V | | |
| 2 | pull-up as a thin 16 um pmos switched by the flying node and a thick 32 um pmos on vdd, pull-down 24 um | 34.0 mV/V, 2.44 V, 339 Ohm, 218 uA | 25.6 mV/V, 2.85 V, 287 uA | |
| 3 | pull-up gates on kicked nodes of their own, so they turn off with the pull-down | 22.2 mV/V, 2.37 V, 383 Ohm, 236 uA | 8.6 mV/V, 2.81 V, 316 uA | ff about 4 mV/V (from the printed levels), vbst 3.08 V, 380 uA |
| 4 | flying capacitors 2 pF, pump inverters inv_8, dummy pull-up at half width | 15.9 mV/V, 2.73 V, 216 Ohm, 279 uA (signoff sim, 157 CPU s) | 8.5 mV/V, 3.10 V, 352 uA | ff 0.92 mV/V, vbst 3.40 V, 3.48 V across a thick oxide |
| 5 | as 4, pull-down 12 um | 31.5 mV/V, 2.75 V, 209 Ohm, 268 uA | | |
| 6 | as 4, pull-down 40 um | 24.0 mV/V, 2.69 V, 226 Ohm, 293 uA | | |
| 7 | as 4, clamp diodes 8 um | | | ff 2.64 mV/V, vbst 3.27 V, 3.34 V across a thick oxide, 484 uA; ss at 1.32 V 16.0 mV/V, 3.48 V |
| 8 | as 4, clamp diodes 32 um (taken) | 20.9 mV/V, 2.67 V, 230 Ohm, 289 uA (signoff sim, 153 CPU s) | 14.3 mV/V, 2.88 V, 425 uA | ff 3.95 mV/V, 3.07 V; ss at 1.32 V 21.7 mV/V, 3.33 V; ff at 1.08 V 5.67 mV/V |
| 9 | as 8, clamp diodes 16 um (not taken, not run at ss) | | 12.9 mV/V, 2.96 V, 398 uA | ff 4.16 mV/V, vbst 3.15 V, 3.21 V across a thick oxide, 531 uA |
| 10 | as 8, the dummy's gate driven by a thick-oxide inverter on vbst whose input is the switch's gate, so that the dummy turns on as the switch turns off (not taken) | 52.2 mV/V, 2.68 V, 229 Ohm, 286 uA | 27.5 mV/V, 2.88 V, 421 uA | ff 7.89 mV/V, 3.01 V, 581 uA |
| 11 | as 8, the dummy's gate tied to vss, so the switch alone leaves its charge on held (not taken) | 117.2 mV/V, 2.70 V, 224 Ohm, 276 uA; pedestal -56 to -45 mV | 156.6 mV/V, 2.90 V, 410 uA; pedestal -67 to -53 mV | ff 157.7 mV/V, 3.02 V, 568 uA; pedestal -70 to -56 mV |
| 12 | as 8, pull-down 72 um (4 fingers) from an inv_8 on trk_b, eq ending when clk rises | 19.3 mV/V, 2.63 V, 244 Ohm, 305 uA | 4.8 mV/V, 2.85 V, 441 uA | ff 5.2 mV/V, 2.99 V, 601 uA, 3.07 V across a thick oxide |
| 13 | as 12, the dummy's driver four times as strong (inv_4 kick, 14 um capacitor, 16 um thin and 32 um thick pmos) | 10.0 mV/V, 2.57 V, 263 Ohm, 332 uA | 3.6 mV/V, 2.82 V, 474 uA | ff 8.2 mV/V, 2.96 V, 637 uA, 3.05 V |
| 14 | as 13, the switch's pull-up twice as strong (32 um thin, 64 um thick pmos) | 8.3 mV/V, 2.52 V, 289 Ohm, 354 uA | | |
| 15 | as 14 with eq's release as in attempt 8 and phc one dlygate4sd3_1 after trk (taken) | 8.5 mV/V, 2.52 V, 289 Ohm, 354 uA; 9.0 mV/V, 2.51 V, 294 Ohm, 357 uA with each device's junction areas for its fingers | 2.5 mV/V, 2.78 V, 504 uA | ff 6.5 mV/V, 2.92 V, 669 uA, 2.99 V |

The pull-down's width is not monotonic in its effect at ss (12, 24 and 40 um give 31.5, 15.9 and 24.0 mV/V), so it was left at 24 um. The bend is largest at the bottom of the span, where the pedestal rises by 0.6 to 1.5 mV between 0.58 and 0.52 V, and it falls as vbst rises: at ss 2.37, 2.67 and 2.73 V gave 22.2, 20.9 and 15.9 mV/V, and at tt 2.88, 2.96 and 3.10 V gave 14.3, 12.9 and 8.5 mV/V. Attempt 4 met the bend at tt and ff but put 3.48 V across a thick oxide at ff, so the clamp of attempt 8, which holds the rating at ff, was taken at the cost of the bend at tt. Attempt 10 brought held to its settled level within about 0.2 ns of phc's rise at tt, but its dummy forms its channel while the switch still conducts, and the charge that the switch then passes from the mux side depends on the level, so the bend doubled.

Attempts 12 to 15 were run on 2026-12-22 with `signoff sim signoff/rimtrip.toml pedestal`, 143 to 183 CPU seconds a run. The 24 um pull-down let the switch's gate fall over about 0.6 ns at ss, so the switch opened late and slowly while the dummy was already rising (step testbench copy at ss, 2026-12-22). With 72 um it opens within about 0.3 ns, and once the dummy also finishes within about 0.5 ns of the switch opening, the bend is met at every corner. The stronger drivers take more charge from vbst, which falls from 2.67 to 2.51 V at ss, so the switch's on-resistance there rises from 230 to 294 Ohm, and the sampler's supply at tt rises from 425 to 504 uA.

## Cause

Not isolated. The switch's overdrive at the bottom of the span is largest, and with a gate that falls over about 0.5 ns at ss (attempt 2, read from the waveform) the share of the channel charge that reaches held changes with the level. The clamp can not both leave vbst near 2.7 V at ss and 1.08 V and hold it under 3.3 V at ss and 1.32 V, because its two thresholds are the same device at the same temperature and the tripler's unloaded level moves by 0.7 V between the two supplies. Its power is three times the charge that the gate drivers take from vbst (about 117 uA from vbst at tt in attempt 4, 67 uA of it the switch's gate and 27 uA the dummy's), plus the clamp.

Attempt 11 (pedestal deck at tt, ss and ff on the schematic, signoff sim, 2026-12-22) shows that the switch without its dummy bends the pedestal about ten times more than with it: the share of the channel charge that reaches held changes with the level at which the switch turns off. A switch without a dummy is therefore no way out of the late dummy; the dummy must instead finish before phc rises.

## What stays open

The bend meets 10 mV/V at tt, ss and ff with attempt 15 (8.5 to 9.0 mV/V at ss, the smallest margin). The sampler's supply at tt is 504 uA, against 154.6 uA for the doubler before the tripler, and the crossings (ss devices at 1.32 V, where a thick oxide saw 3.33 V with attempt 8) were not run again with attempt 15. A level that does not move with the supply, a regulated vbst (which brings a stability row) or a pump whose clock is gated by the level, would serve both the rating at the crossings and the power.
