# Sampler and clocks

rimtrip_sampler selects the input or the ramp with a static mux and samples the mux output onto the held node, which the 31 comparators share. The held node tracks while trk is high and holds while it is low. rimtrip_clocks makes trk and the comparators' clock phc from clk so that the switch opens before phc rises.

The sampling switch is a single thick-oxide NMOS whose gate swings between ground and a fixed boosted level vbst of about 2.3 to 2.5 vdd. With no PMOS beside it, no device of the switch turns on part-way along the span, and a half-size dummy takes back most of the channel charge. No node of the pump or the gate drivers touches the signal, so the sampler draws no charge in proportion to the ramp voltage. A bootstrapped switch would, through its capacitor's plate, and would shrink the shift across a slow ramp (reference page "Ramp generator", section "Shift flatness of the ramp alone").

| Port | Function |
|---|---|
| vdd, vss | supply |
| vin | converter input |
| ramp | ramp from rimtrip_ramp |
| held | sampled node, to every comparator |
| sel_ramp | high: the ramp is selected (static during a self-test) |
| trk, trk_b | track phase from rimtrip_clocks and its complement |

| Port of rimtrip_clocks | Function |
|---|---|
| clk | 200 MHz clock |
| phc | comparators evaluate while high |
| trk, trk_b | sampler tracks while trk is high |
| eq | first-stage outputs shorted while high |

## Boosted level

vbst comes from two cross-coupled charge-pump stages in series, both clocked by the same pair of inverters from trk. The first lifts vdd to vmid, near 2 vdd, and the second lifts vmid to vbst, near 3 vdd unloaded. Every pump device is thin oxide, because thick-oxide pumps do not start at ss and -40 C (failure note "Sampler: boosted level stalls at ss and -40 C"). Each stage's NMOS sit in an isolated p-well tied to that stage's input level (vdd or vmid) and its PMOS bulks are on the stage's output, so no oxide sees more than about vdd once the pump runs. The isolated wells' junctions are not in the schematic.

Two diode-connected thick PMOS from vbst to vdd clamp the level. The clamp is referred to vdd and its thresholds rise in the cold, so it leaves vbst high at ss and 1.08 V, where the switch needs it, and holds it under the thick oxide's 3.3 V at ff and 1.32 V, where the unloaded tripler would reach about 3.9 V. The clamp is not a feedback loop and brings no stability row.

vbst also sets the mux NMOS gates through a static level shifter, so the mux gains from the higher level as well.

## Gate drivers

The switch's gate is pulled down by a thick NMOS from trk_b and pulled up through a thin PMOS in series with a thick PMOS whose gate sits on vdd. The thin PMOS switches, and the thick one takes the part of the swing above about 2 vdd that the thin oxide can not bear. The thin PMOS gate (node pull) is a small capacitor kicked by its own inverter from trk, so it falls one vdd below vbst while trk is high and returns to vbst when trk falls, in step with the pull-down. The pump's second-stage flying node resets it to vbst in the other phase. Both edges of the gate therefore follow trk through one inverter, with no level shifter in the path. The dummy's gate is driven the same way from trk_b, with half the widths.

The pull-down has only vdd on its gate, which leaves a thick NMOS little overdrive at ss and -40 C, so it is 72 um wide and trk_b comes from an sg13g2_inv_8. With 24 um the gate fell over about 0.6 ns at ss, the switch opened slowly while the dummy was already rising, and held dipped by about 17 mV after the comparators had been released. The dummy's driver (an inv_4 kick into a 14 um capacitor, a 16 um thin and a 32 um thick PMOS) finishes the dummy's gate within about 0.5 ns of the switch opening, and phc waits for trk through dlygate4sd2_1, so the switch has opened and held has taken its pedestal when the comparators decide: after a sample 10 mV from tap 1, held moves by at most 1.2, 1.0 and 1.7 mV at tt, ss and ff between phc's rise and the decision (decision testbench on the extracted slice, held_kick_mv; failure notes "Sampler: the NMOS-only switch on a clamped tripler" and "Equalized preamplifier: full-scale step").

A thick PMOS switched by the pump's flying node directly was tried first. Its gate then swings only about 0.9 V at ss and -40 C and the gate of the switch reached 0.4 V within the track phase.

## Results

Figures from the sampler deck (benches/sampler.sp), schematic, run with `signoff sim` through a configuration that adds the deck as a bench, except at tt and ff, where the deck was composed with the corner's models as python/rimtrip/deck.py composes it. The deck drives the input through the mux at nine levels from 0.52 to 1.00 V, loads held with 30 first stages and one whole comparator on the ladder, a bias generator for every four and the held wire, and reads the pedestal (held 50 ps before trk rises, an instant found in each cycle, minus the input) at two hold phases of each level. The bend is the largest minus the smallest slope of the pedestal between neighbouring levels. On-resistance is the inverse of the switch's and the mux's conductance late in the track phase, at the worst level. Oxide voltages are the largest gate-to-source, gate-to-drain and gate-to-bulk voltages of every sampler device after the pump's warm-up.

| Corner | Bend (mV/V) | Pedestal at 0.52 / 1.00 V (mV) | Switch and mux, worst level (Ohm) | vbst (V) | Thick / thin oxide, largest (V) | Supply (uA) | CPU (s) |
|---|---|---|---|---|---|---|---|
| tt, 1.20 V, 27 C | 1.95 | -4.27 / -0.98 | 221 | 2.78 | 2.85 / 1.30 | 510 | 255 |
| ss, 1.08 V, -40 C | 9.91 | -1.49 / 0.45 | 283 | 2.53 | 2.61 / 1.16 | 364 | 230 |
| ff, 1.32 V, 85 C | 6.64 | -5.82 / -2.06 | 212 | 2.92 | 2.98 / 1.43 | 675 | 237 |
| ss devices at 1.32 V, -40 C | 21.7 | -0.45 / -1.85 | 148 | 3.24 | 3.33 / 1.36 | 477 | 196 |
| ff devices at 1.08 V, 85 C | 5.67 | -1.48 / -0.15 | 282 | 2.53 | 2.59 / 1.11 | 385 | 170 |
| ss devices, fast passives | 25.8 | 2.51 / 0.34 | 232 | 2.67 | 2.74 / 1.11 | 283 | 170 |
| ff devices, slow passives | 3.05 | -3.40 / -1.38 | 199 | 3.03 | 3.09 / 1.39 | 611 | 197 |

The rows at tt, ss and ff are from `signoff sim` runs of the design as built (2026-12-24, schematic), three at once on an otherwise idle machine; the last column is each run's wall time there. The rows at the crossings are from the design before the 72 um pull-down and the stronger dummy driver (attempt 8 of the failure note "Sampler: the NMOS-only switch on a clamped tripler") and were not run again. The bend meets 10 mV/V at tt, ss and ff, with the least margin at ss (0.09 mV/V). vbst stays under the thick oxide's 3.3 V at ff, 1.32 V and 85 C (2.98 V across any thick oxide); with the design before, a thick oxide saw 3.33 V with ss devices at 1.32 V.

Supply current is the sampler's own supply, pump and gate drivers included, over the last level.

## Settling after a full-scale step

The step testbench (`signoff sim` on the design as built, 2026-12-24, schematic, phc and eq under the drawn slices' wiring) gives held minus the input at trk's fall and at phc's rise, the larger of the three steps each way. The testbench centres its levels on the settled pedestal, which is -1 to -6 mV, so the figures at phc's rise contain it.

| Corner | At trk's fall, step down / up (mV) | At phc's rise, step down / up (mV) |
|---|---|---|
| tt, 1.20 V, 27 C | 0.69 / 0.23 | -8.03 / -7.08 |
| ss, 1.08 V, -40 C | 3.67 / 0.25 | -5.33 / -4.56 |
| ff, 1.32 V, 85 C | 0.45 / -0.12 | -8.65 / -7.68 |

Held is within 3.75 mV of the input at trk's fall at every corner (project row held_settling), with the least margin at ss, where the wide pull-down's drain adds to the gate's load while it rises. phc rises 0.76, 1.18 and 0.55 ns after clk at tt, ss and ff, and 1.21 ns at ss, 1.08 V and 85 C (decision testbench on the extracted slice under the converter's phc and eq loads, `signoff sim`, 2026-12-24).

## Start-up

The start-up deck (benches/startup.sp) starts every node at 0 V and the clock at 100 ns, with the ramp parked at vdd and a 1.5 pF load on held, and reports when vbst stays within 5 % of its final level (row pump_startup, 1000 ns). A pump that stalls also settles, so a final level below 1.95 vdd counts as a failed start and no settle_ns is printed. The running tripler ends at 2.27 vdd or more at every corner, a loaded doubler ended at 1.73 to 1.81 vdd, and the tripler with thick-oxide charging devices (the planted fault pump_thick_oxide) stalls at 1.89 vdd at ss and -40 C.

| Corner | Final vbst (V) | settle_ns | CPU (s) |
|---|---|---|---|
| tt, 1.20 V, 27 C | 2.873 | 64.1 | 103 |
| ss, 1.08 V, -40 C | 2.663 | 124.3 | 116 |
| ff, 1.32 V, 85 C | 3.003 | 43.8 | 109 |
| ss, 1.08 V, -40 C, fault pump_thick_oxide applied | 2.038 | not printed (stalled) | 104 |

All four are `signoff sim signoff/rimtrip.toml startup`, schematic, the fault on a copy of the project with the patch applied, with the deck at reltol 1e-3. The deck ran at the sign-off default of 1e-4 first and gave the same levels and times within 0.2 ns, at 278 to 282 CPU seconds a corner, and the whole CI run of e698dc9 gave the same figures at 1e-4. The fault stalls at 2.038 V, below the threshold of 1.95 vdd (2.11 V).

## PMOS switch with a negative gate

The other means of removing the bend is a thin-oxide PMOS switch whose gate goes to about -0.4 V while tracking, with its well on refp inside an isolbox so that the oxide stays within 1.5 V. It was compared by analysis with the switch table (doc/tables/switch.csv) and not simulated. With the gate at -0.4 V the PMOS sees the overdrive that the table gives at a signal 0.4 V higher with the gate at 0 V, 3.9 kOhm um at 0.52 V and less than the table's last figure, 2.3 kOhm um, at 1.00 V at ss and -40 C, so about 20 um reaches 200 Ohm at the bottom of the span. It needs a negative pump of its own, with isolated NMOS and a start-up row. Its well, tied to refp, would carry the channel's and the well junction's charge every cycle onto the reference, which the ladder and every comparator share. Its channel charge also changes with the body effect of a source that moves against a fixed well. The NMOS switch with a clamped tripler needs no new reference connection and was built instead.

## Open items

- The crossings (ss devices at 1.32 V, ff devices at 1.08 V, and the passive crossings) were not run again on this sampler. With the design before, a thick oxide saw 3.33 V with ss devices at 1.32 V and -40 C.
- The sampler's supply at tt is 510 uA in the pedestal deck (`signoff sim`, 2026-12-24), against 425 uA before the stronger drivers and 154.6 uA for the doubler and PMOS-assisted switch before the tripler. The cmim bottom plate's capacitance to the substrate is not in the kit's model, so the pump's inverters will draw more once drawn.
- Held settles at trk's fall within 3.16 mV at ss, against the row's 3.75 mV.
- A copy of the pedestal deck with a slow input ramp (0.52 to 1.00 V and back over 3 us, held on a 1.3 pF cap_cmim) at ss, reltol 1e-3 and gear, on the design before the stronger drivers, stops with "Timestep too small": at 818 ns rising (node xclocks.clkb) and 921 ns falling (node xclock_buffer.net1), 0.55 and 3.66 ns after the clock source's rising edge, that is where trk falls and where it rises.
