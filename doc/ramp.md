# Ramp generator

rimtrip_ramp discharges a 20 pF cap_cmim from vdd with a cascoded NMOS sink. While ramp_reset is high a thick-oxide PMOS holds the ramp at vdd. After release the sink current starts at about 1.5 times its final value in the fast setting and about twice it in the slow one, and settles along an RC, so the ramp is steep at the top and flattens, and it does so as the same function of time in both ramps of a pair. The ramp's shape therefore depends on time and not on the ramp voltage, which is what keeps alpha constant across the span. In the shifted ramp ramp_step takes the bottom plate of a 0.6 pF step capacitor from ground to refp two cycles after release, which lifts the ramp by about 28 mV (1.86 LSB at tt).

| Port | Function |
|---|---|
| vdd, vss | supply |
| refp | reference for the bias currents and the step |
| ramp | the ramp node, to the sampler's mux |
| ramp_on | low: sink gate precharged to the higher start level; high: released to settle |
| ramp_reset | high: ramp held at vdd |
| ramp_step | high: step capacitor's bottom plate on refp |
| ramp_fast | high: fast setting (128 samples), low: slow setting (512 samples) |
| trim0 to trim3 | binary trim of the sink, 5 fixed units plus 1, 2, 4 and 8 |

## Sizes and their reasons

The ramp capacitor is 20 pF because held joins the ramp node in every track phase, and the comparators' input gates on held bulge by up to 0.26 pF in mid-span. 20 pF keeps that swing within 1.5 % of the node's total at every corner and crossing, so alpha stays flat (failure note "Held node: capacitance that rises with voltage"). The sink and its reference are built from one unit device (2 um by 4 um, gm/ID near 14 at the fast current) with a 2 um by 2 um cascode, so that the binary trim weights are true ratios. The reference current comes from refp through rppd, whose spread and temperature coefficient are small. rhigh was tried first, and its spread of 1020 to 1700 Ohm/sq together with -2300 ppm/K doubled the current's spread, so that no trim code reached 128 samples at ss and -40 C (failure note "Ramp: uneven trim steps and too little range at ff"). The cascode bias and the start level carry enough current to return within the 32 reset cycles after each ramp, so that every ramp starts from the same bias (failure note "Ramp: the first ramp after a long park differs from the later ones"). The sink runs against the reset switch while parked, about 34 uA in the fast setting.

## Results at the corners and crossings

From `make crossings` (python/rimtrip/crossings.py, run of 2026-12-21 after the slow start went to about twice the final current), the ramp with the held node's load on its own node (the ladder, the 31 comparators' first stages and the held wire), schematic. Head is counted in samples from the window's opening (8 cycles after release) to trip 31, span is samples for 32 LSB.

| Corner | Setting | Trim | Head (samples) | Span (samples) | Release to trip 1 (cycles) | Level at window opening (V) |
|---|---|---|---|---|---|---|
| tt, 1.20 V, 27 C | fast | 7 | 42.1 | 123 | 165 | 1.16 |
| tt, 1.20 V, 27 C | slow | 5 | 183 | 517 | 676 | 1.19 |
| ss, 1.08 V, -40 C | fast | 9 | 15.1 | 132 | 146 | 1.04 |
| ss, 1.08 V, -40 C | slow | 8 | 77.3 | 499 | 553 | 1.07 |
| ff, 1.32 V, 85 C | fast | 4 | 76.7 | 133 | 209 | 1.29 |
| ff, 1.32 V, 85 C | slow | 3 | 277 | 505 | 758 | 1.31 |
| ss, 1.32 V, -40 C | fast | 10 | 73 | 128 | 201 | 1.28 |
| ss, 1.32 V, -40 C | slow | 9 | 290 | 511 | 777 | 1.31 |
| ff, 1.08 V, 85 C | fast | 4 | 15.1 | 126 | 142 | 1.05 |
| ff, 1.08 V, 85 C | slow | 2 | 76.9 | 515 | 568 | 1.07 |
| ss devices, fast passives, 1.08 V, -40 C | fast | 5 | 14.6 | 130 | 145 | 1.04 |
| ss devices, fast passives, 1.08 V, -40 C | slow | 4 | 77.3 | 532 | 584 | 1.07 |
| ff devices, slow passives, 1.32 V, 85 C | fast | 8 | 75.5 | 128 | 204 | 1.29 |
| ff devices, slow passives, 1.32 V, 85 C | slow | 6 | 285 | 494 | 756 | 1.31 |

Every span is within 10 % of its target, and every window opens at least 55 mV above trip 31 (0.985 V). The time-outs of 384 and 1536 cycles leave at least 175 and 759 cycles of margin after trip 1. The slow setting's lowest trim is 2, at ff and 1.08 V. In the whole converter the ramp falls about 2 % slower than in this trial at 200 MS/s (failure note "Converter and model benches: ramp slower than its trim trial").

The thick-oxide reset switch, 80 um wide, leaks 0.62 to 0.66 nA over the span at ff, 1.32 V and 85 C (0.55 to 0.64 nA at 1.08 V), a change of 0.001 % to 0.0025 % of the slow ramp current, against 0.2 % in the plan's budget.

## Shift flatness of the ramp alone

In a ramp-only slow pair at tt (`python3 -m rimtrip.bootstrap_case`, schematic) the shift between the plain and the shifted ramp fell from 25.85 mV at trip 31 to 25.64 mV at trip 1, 0.014 LSB. The same run with a 5 fF plate that is grounded each cycle and joined to the ramp each cycle, as a bootstrapped switch's capacitor plate would be, lost 19.8 % of the shift across the span (24.03 mV to 19.28 mV), against 13.5 % from 1 - exp(-N Cp / C) at its 298 samples. That is the reason the sampler uses a fixed boosted level instead of a bootstrap.

## Tolerance of the slow-pair runs

The model bench's figures rest on held-node curves that differ by a few tenths of a millivolt, so the tolerance of its runs was compared on the same slow pairs (same trim and cycles, schematic, one ngspice thread a run). The 1e-4 figures are the CI run of f7d1c1a, whose trip sweeps ran at 1e-3 at tt and 2e-4 at ss and ff, without cshunt. 1e-3 and 2e-4 ran with cshunt 1e-17: 1e-3 as the whole model bench in `signoff sim`, 2e-4 as the ramp decks with only the options changed and then in the whole CI run of 42cbc7e, where the trip sweeps ran at 1e-3 with cshunt at every corner.

| Corner | reltol | Shift flatness (LSB) | Solved trips against swept, rms (LSB) | Held against 1e-4, largest (mV) |
|---|---|---|---|---|
| tt | 1e-4 | 0.0227 | 0.016 | |
| tt | 2e-4 | 0.0228 | 0.038 | 0.063 |
| tt | 1e-3 | 0.0256 | 0.043 | 0.146 |
| ss | 1e-4 | 0.0418 | 0.048 | |
| ss | 2e-4 | 0.0423 | 0.043 | 0.059 |
| ss | 1e-3 | stopped at 2598 ns | | |
| ff | 1e-4 | 0.0353 | 0.029 | |
| ff | 2e-4 | 0.0360 | 0.043 | 0.049 |
| ff | 1e-3 | 0.0355 | 0.037 | 0.168 |

A fast pair through the same deck at ff (the first stages as held's load, trim 4, 240 and 255 cycles) gave a flatness of 0.0487, 0.0491 and 0.0499 LSB at 1e-4, 2e-4 and 1e-3, with held within 0.03 and 0.11 mV of 1e-4; the converter bench's fast pair therefore runs at 1e-3. Its own flatness at ff lies close to the limit, and within the spread of that tolerance: 0.0519 LSB at 1e-3 without cshunt (CI run of f7d1c1a) and 0.0478 with it (`signoff sim`, 2026-12-22). The slow pair ran at 2e-4 until 2026-12-24, because at 1e-3 it stopped at ss; it now runs at 1e-3 with a largest time step of 50 ps (failure note "CI over its time limit"); the table's 1e-3 rows were run without that limit. The solved trip points' figure moved from 0.016 to 0.038 LSB rms at tt and from 0.029 to 0.043 at ff with the slow pair at 2e-4, so most of that move comes from the trip sweeps at 1e-3 with cshunt: the one copy sweep compared, taps 9 to 12 at ff, placed its four trips 0.28 mV above the same sweep at 1e-4; an offset of that size that differs from one copy to the next, which was not measured, would be of the order of the figure (signoff/pending, sweep_tolerance). An earlier comparison on the design before the held-node change (trim 7 at tt) gave 0.1641, 0.1631 and 0.1631 LSB at 1e-3, 1e-4 and 1e-5. At 1e-5 the slow pair's transient operating point now fails at ss.

## A ramp alone and a ramp after another

The converter and model benches run the plain and the shifted ramp as two processes, each from power-up. `make history-case` (tt, reltol 1e-4, schematic, the ramp with the sampler, the clocks and the held node's load, fast setting) runs a fast pair in one process and the shifted ramp alone in another. On the design before the ramp capacitor went to 20 pF (trim 6) the two shifted ramps drifted apart along the ramp, by 0.006 LSB at trip 31 and 0.014 LSB at trip 1 (0.0141 LSB at most inside the span). On the design as built (trim 7, 191 cycles a ramp, run of 2026-12-21, about 14 and 9 minutes of wall time for the pair and the lone ramp on a loaded machine) they differ by 0.0014 LSB at trip 31 and 0.0058 LSB at trip 1, 0.0068 LSB at most inside the span. The plan asks for 0.005 LSB, so this is listed on signoff/pending. Both benches start both ramps from the same state, so the drift does not enter their shift figures, but a self-test on the chip runs its first plain ramp from a longer park than the ramps after it.
