# Decision row: no decision at 10 mV

## Symptom

The decision testbench finds no toggling of q1 at plus and minus 10 mV around tap 1 at tt, ss or ff, so decision_ns is not measured and the decision_time row fails. At plus and minus 200 mV q1 toggles at tt (0.41 ns rising, 0.49 ns falling) and at ss (0.57 and 0.79 ns), but not at ff.

## Cause

The trip point of comparator 1 lies far above tap 1 in the testbench: +86 mV at ss (offset testbench) and +137 mV at tt (bisection on the same circuit). Waveforms of held, tap1 and the tail node at ss show why. Before the clock edge the tail node sits near 0.3 V, where the input pair is just off. When the tail turns on, the tail node falls to ground within about 0.1 ns and both input devices form their channels. The charge comes from the gates. tap1 is held by about 60 Ohm of ladder and dips by about 13 mV. held is fed through the 1 kOhm sampler resistance and carries about 190 fF, so it falls by 60 to 110 mV during the integration phase and recovers only after the latch has decided. The pair therefore compares a held voltage that is tens of millivolts lower than the one applied, and the larger the overdrive of the pair (ff, or high taps) the larger the drop.

In the converter the held node floats during evaluation and 31 comparators draw their charge from about 1.4 pF, about 45 fF a comparator, which is the same ratio as in the testbench. The shift is nearly common to all comparators, so the self-test would see it as a gain and offset of the trip points, but it grows with the held voltage and can push the top trip points above the ramp's starting level.

## Changes tried

None of these was kept, because none brings the drop on held below a few millivolts at every corner.

| Change | Result at ss |
|---|---|
| held resistance 170 Ohm instead of 1 kOhm | held falls 30 mV, to 14 mV below tap1, and the comparator decides low at +5 mV |
| input pair 10 um / 0.5 um, tail 4 um or 1 um wide | held falls 60 to 90 mV |
| current-limited tail (0.3 um wide, 0.5 or 1 um long) with 20 um / 0.26 um pair | held stays 17 to 26 mV low through evaluation, and no decision within 1 ns |
| NMOS charge-cancelling dummies on inp and inn with source and drain on clk, or on a buffered clk | the dummies release their charge 50 to 100 ps before or after the pair draws it, held swings between +120 and -55 mV |
| replica pair whose source rises while the tail falls, clocked through two inverters | same timing problem, held swings between +140 and -40 mV |
| weak always-on device on the tail node | tail node rests at 0.17 to 0.21 V, held still falls 80 to 90 mV, and a static current flows from vdd through the reset switches while clk is low |

## Fix needed

The held node and the tap must see the same kick, or the pair must draw no charge from held while it decides. Candidates are a tap-side node that is sampled with the same capacitance as the comparator's share of the held node (with a testbench sampler that floats during evaluation as the converter's does), or a static preamplifier in front of a smaller StrongARM, which needs a bias and power outside the present budget. Both change the architecture of the comparator and the converter, so the decision row stays open until one is chosen.
