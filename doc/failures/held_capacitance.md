# Held node: capacitance that rises with voltage

## Symptom

The shift between the plain and the shifted ramp was not flat across the span: 0.163, 0.070 and 0.169 LSB at tt, ss and ff in the model bench, and 0.156, 0.077 and 0.182 LSB in the converter bench, against 0.05 LSB. The heldcap bench on the design of that time (signoff sim, tt, 25 levels) gave a held capacitance of 0.97 pF at 0.52 V and 2.21 pF at 1.00 V, a swing of 10.4 % of the ramp node's 11.8 pF.

## Cause

Held joins the ramp node in every track phase, so alpha is C_step refp over the node's whole capacitance, held included. With a 42 kOhm first-stage load (measured at tt, not the 50 kOhm that the comment of that time gave) the whole tail dropped 0.55 V in one load, and the input device of every comparator whose tap lay far below held went into triode above about 0.85 V. Its gate then loaded held with its whole channel.

A first stage that stays saturated still loads held unevenly. An input gate's capacitance peaks as its comparator turns over (38 fF at tt) and falls on either side (18 to 19 fF), and the peak is about 0.5 V wide, so the sum over 31 comparators bulges in mid-span by 0.18 to 0.26 pF whatever the load.

## Attempts

Sweeps of the 31 first stages with their ladder and bias on held (AC at 1 MHz, 25 levels from 0.52 to 1.00 V, decks written outside the repository) gave the swing of each variant. The offset and decision figures are from `signoff sim` at ss, 1.08 V, -40 C, offset over 30 mismatch samples.

| Attempt | Held swing (tt / ss / ff, ff at 1.08 V 85 C) | Offset sigma | Result |
|---|---|---|---|
| 1. load 21 kOhm (rppd 16 um, 2 bends), input pair 3 um | 0.24 / 0.18 / 0.26, 0.18 pF | 5.08 mV, first-stage gain 1.58 | swing right, offset over 4 mV |
| 2. load 17 um or 20 um with 3 bends, input pair 3 um | 0.21 / 0.18 / 0.18 to 0.37 pF, but 0.70 and 1.05 pF at ff 1.08 V 85 C | | triode again at low supply and hot |
| 3. load 14 um with 3 bends (25 kOhm at tt), input pair 3 um, second-stage pair 4 um2 | 0.24 / 0.18 / 0.25, 0.28 pF | 3.21 mV | offset met, stretch missed |
| 4. as 3, StrongARM input pair 1.04 um2 | as 3 | 2.92 mV, decision 0.705 ns | taken |

At 1.08 V and 85 C the ff devices keep only about 0.3 V for the whole tail in one load before the input device of a low tap leaves saturation at held = 1.00 V. The bias makes the tail current follow the supply, so this crossing caps the first-stage gain near 1.9. The second stage and the StrongARM pair were enlarged to carry the offset that the first stage no longer divides down.

The remaining bulge is diluted by the ramp capacitor. It went from 10 pF to 20 pF, with the step capacitor from 0.3 to 0.6 pF, so alpha stays near 2 LSB, the reference and start currents of the sink doubled, so the spans stay at the same trim codes, and the reset switch doubled to 80 um.

## Result

heldcap bench (signoff sim, 13 levels, slices as schematics, before the slice was drawn):

| Corner | Held swing | Ramp node total |
|---|---|---|
| tt, 1.20 V, 27 C | 1.10 % | 21.7 pF |
| ss, 1.08 V, -40 C | 0.79 % | 23.7 pF |
| ff, 1.32 V, 85 C | 1.27 % | 19.8 pF |
| ss, 1.32 V, -40 C | 0.94 % | 23.7 pF |
| ff, 1.08 V, 85 C | 1.35 % | 19.8 pF |
| ss devices, fast passives, 1.08 V, -40 C | 1.07 % | 19.6 pF |
| ff devices, slow passives, 1.32 V, 85 C | 0.99 % | 23.9 pF |

With the slice drawn and extracted, held carries about 0.5 pF more wire, and the swing is 1.08, 0.78 and 1.24 % at tt, ss and ff, and 0.93 to 1.27 % at the four crossings (signoff sim and make crossing-benches). The model bench at tt (signoff sim, 2026-12-21, schematic slices) then gave a shift flatness of 0.029 LSB, alpha 1.86 LSB and a span of 498 samples.
