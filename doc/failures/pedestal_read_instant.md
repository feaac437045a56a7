# Pedestal deck: held read while the switch had closed again at ff

## Symptom

The pedestal deck gave a bend of 18.9 mV/V at ff against the project row's 10 mV/V (whole CI run on a clean clone of 0f30b6a, schematic; 6.41 mV/V at ff in the CI run of 42cbc7e). Its pedestals at ff were -17.0 to -11.9 mV, against -6.45 to -2.48 mV before.

## Cause

The deck read held at a fixed instant, 0.5 ns (a tenth of a period) after clk falls, meant to lie just before trk rises. Since trk waits for phc through a buf_1 alone instead of a delay gate, trk rises 0.40 ns after clk falls at ff (0.56 ns at tt, 0.88 ns at ss). At ff the deck therefore read held after the switch had closed again, 10 to 11 mV off its hold level, by an amount that changes with the level. A copy of the ff deck that wrote trk, held and the input (ngspice alone, 2026-12-24) gave -5.82 to -2.07 mV 50 ps before trk's rise and -17.0 to -11.9 mV at 0.5 ns.

## Fix

The deck finds trk's rise in each cycle and reads held 50 ps before it; a cycle without a rise of trk leaves the figures unprinted. The deck's test now drives trk with a pulse that rises 0.4 ns or 1.2 ns after clk falls and gives held a bend only while trk is high; the deck as it was fails that test. With the fix the bend is 1.95, 9.91 and 6.64 mV/V at tt, ss and ff (`signoff sim`, 2026-12-24, schematic). At ss the later reading instant moved the bend from 8.69 to 9.91 mV/V, so the row is met there with 0.09 mV/V to spare.
