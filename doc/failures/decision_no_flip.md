# Decision row: no decision at 10 mV

## Symptom

With the StrongARM input pair directly on held, the decision testbench found no toggling of q1 at plus and minus 10 mV around tap 1 at tt, ss or ff, so decision_ns was not measured and the decision_time row failed. At plus and minus 200 mV q1 toggled at tt (0.41 ns rising, 0.49 ns falling) and at ss (0.57 and 0.79 ns), but not at ff.

## Cause

The trip point of comparator 1 lay far above tap 1 in the testbench: +86 mV at ss (offset testbench) and +137 mV at tt (bisection on the same circuit). Waveforms of held, tap1 and the tail node at ss show why. Before the clock edge the tail node sits near 0.3 V, where the input pair is just off. When the tail turns on, the tail node falls to ground within about 0.1 ns and both input devices form their channels. The charge comes from the gates. tap1 is held by about 60 Ohm of ladder and dips by about 13 mV. held is fed through the 1 kOhm sampler resistance and carries about 190 fF, so it falls by 60 to 110 mV during the integration phase and recovers only after the latch has decided. The pair therefore compares a held voltage that is tens of millivolts lower than the one applied, and the larger the overdrive of the pair (ff, or high taps) the larger the drop.

In the converter the held node floats during evaluation and 31 comparators draw their charge from about 1.4 pF, about 45 fF a comparator, which is the same ratio as in the testbench. The shift is nearly common to all comparators, so the self-test would see it as a gain and offset of the trip points, but it grows with the held voltage and can push the top trip points above the ramp's starting level.

## Changes tried on the bare StrongARM

None of these was kept, because none brings the drop on held below a few millivolts at every corner.

| Change | Result at ss |
|---|---|
| held resistance 170 Ohm instead of 1 kOhm | held falls 30 mV, to 14 mV below tap1, and the comparator decides low at +5 mV |
| input pair 10 um / 0.5 um, tail 4 um or 1 um wide | held falls 60 to 90 mV |
| current-limited tail (0.3 um wide, 0.5 or 1 um long) with 20 um / 0.26 um pair | held stays 17 to 26 mV low through evaluation, and no decision within 1 ns |
| NMOS charge-cancelling dummies on inp and inn with source and drain on clk, or on a buffered clk | the dummies release their charge 50 to 100 ps before or after the pair draws it, held swings between +120 and -55 mV |
| replica pair whose source rises while the tail falls, clocked through two inverters | same timing problem, held swings between +140 and -40 mV |
| weak always-on device on the tail node | tail node rests at 0.17 to 0.21 V, held still falls 80 to 90 mV, and a static current flows from vdd through the reset switches while clk is low |

## Static preamplifier

The testbenches were first changed so that held floats during evaluation as in the converter (thick-oxide switch opening 0.2 ns before clk rises). The attempts below were run on them.

| Attempt | Figure | Run | Cause |
|---|---|---|---|
| one preamplifier stage, 4 um / 2 um pair, rhigh loads, gain 3 to 3.5, StrongARM pair 2 um / 0.26 um | held falls 16 mV while the StrongARM decides, trip point -6.6, -3.3 and -11.0 mV from tap 1 | offset testbench and its waveforms, tt, ss and ff | The StrongARM draws about 3 fC from the preamplifier outputs, which drop by 0.3 V. The 2.5 fF gate-drain capacitance of each preamplifier input device carries this to held. The drop also cancels most of the differential signal on the outputs for about 50 ps. |
| the same with NMOS dummies on the preamplifier outputs, source and drain on clk | trip point +11.9 mV, no decision at plus and minus 10 mV | offset and decision testbenches, tt | the dummies lift the outputs by 0.3 V 60 to 80 ps before the StrongARM draws its charge |
| the same with a 10 mV threshold shift on one device at a time | a shift on the StrongARM pair moves the trip point by 3.4 mV, one on the latch NMOS by 2.1 mV | offset testbench, tt | one stage of gain 3 leaves the StrongARM and its latch a third of their mismatch, an estimated 4.7 mV of sigma in all |

## Fix

A second, small preamplifier stage now sits between the first stage and the StrongARM. The StrongARM kick lands on the second-stage outputs. The second-stage input devices are 1 um wide, so their gate-drain capacitance of about 0.3 fF passes only a few millivolts of it to the first stage, and the first stage passes less than 1 mV of that to held. held now moves by 0.66 to 0.95 mV from the clock edge to the decision, the trip point lies within 2.1 mV of tap 1 at every corner, and q1 toggles at 10 mV within 0.31 to 0.67 ns. The cost is speed and power, described in "Preamplifier speed and power".
