# Sampler and clocks

rimtrip_sampler selects the input or the ramp with a static mux and samples the mux output onto the held node, which the 31 comparators share. The held node tracks while trk is high and holds while it is low; rimtrip_clocks makes trk and the comparators' clock phc from clk so that the switch opens before phc rises.

Every switch pairs a thick-oxide NMOS with a thin-oxide PMOS. The NMOS gates swing to a fixed boosted level vbst of about 2 vdd, which a cross-coupled charge pump makes from the track clock. No node of the pump or of the gate drivers ever touches the signal, so the sampler draws no charge in proportion to the ramp voltage in any cycle. A bootstrapped switch would, through its capacitor's plate, and would shrink the shift across a slow ramp (reference page "Ramp generator", section "Shift flatness of the ramp alone"). The thin-oxide PMOS carries the top of the span at ss, where the boosted NMOS weakens. Half-size dummies on held take back the switches' channel charge.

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

## Results

From `make sampler-deck` and the same deck at tt and ff (benches/sampler.sp through python/rimtrip/deck.py, input through the mux at 0.52, 0.76 and 1.00 V, held loaded with 1.3 pF), schematic. On-resistance is the inverse of the switches' conductance in the track phase.

| Corner | Switch at 0.52 / 0.76 / 1.00 V (Ohm) | Mux at 0.52 / 0.76 / 1.00 V (Ohm) | Held minus input after opening at 0.52 / 0.76 / 1.00 V (mV) | Pedestal slope | vbst (V) |
|---|---|---|---|---|---|
| ss, 1.08 V, -40 C | 473 / 529 / 251 | 217 / 335 / 188 | 1.57 / 4.28 / 2.07 | 0.10 % | 1.89 |
| tt, 1.20 V, 27 C | 148 / 156 / 156 | 151 / 151 / 126 | 0.38 / 1.52 / 2.39 | 0.42 % | 2.17 |
| ff, 1.32 V, 85 C | 129 / 121 / 112 | 133 / 115 / 93 | -0.50 / 0.92 / 2.27 | 0.58 % | 2.38 |

The sampler meets 1 kOhm through switch and mux together at every corner. The pedestal slope meets the plan's 0.1 % at ss only and is 0.42 % and 0.58 % at tt and ff; a straight pedestal is a gain of the held node and leaves the shift constant, and what reaches the flatness rows is its curvature, which the model and converter benches measure. At ss the pedestal bows by about 2.5 mV at mid-span, where both halves of the switch are weakest.

The highest node voltage is vbst, 2.38 V at ff, within the thick-oxide devices' 3.3 V rating; the mux output and held stay below 1.02 V. The pump's thin-oxide devices see at most vdd between any two terminals once running, with their PMOS bulks on vbst. At ss and -40 C a pump of thick-oxide devices stalled at 1.22 V (failure note "Sampler: boosted level stalls at ss and -40 C").
