# Equalized preamplifier: full-scale step

## Symptom

With both preamplifier stages shorted while eq is high, comparator 1 still decides wrong in 3 of 13 cases of the step testbench at tt and ff (schematic), so the project row step is missed.

## Cause

eq can only remove the state of the preamplifier outputs. It does not help while held itself is wrong when the comparators decide. With the sampler before its rebuild, held was 76 to 78 mV above the input at eq's fall after the step down at tt. With the rebuilt sampler, held settles within 0.3 to 1.5 mV at trk's fall at every corner, but the switch's dummy turns on about 0.5 ns after the switch opens, so held is 25 to 50 mV below its settled level when phc rises, and the comparators decide on that. The test bench centres its levels on the settled pedestal, so the samples 7.5 mV above tap 1 are then decided low. After the step up the first stage also shows the sign of the old sample at phc's rise (-5.5 to -7.4 mV with the longer delay of attempt 7), so part of the memory is left, and the history testbench shows it too (0.49 mV at tt and 0.85 mV at ss against 0.1 mV). Its cause is not isolated.

## Attempts

Every run is the step testbench on the schematic, one ngspice thread, `signoff sim signoff/rimtrip.toml step` or a copy of the deck.

| Attempt | eq | Sampler and clocks | step_errors tt / ss / ff | held at eq's fall, step down | held at phc's rise, step down | first stage at phc's rise, step down |
|---|---|---|---|---|---|---|
| 1. no eq (design before the change) | | before rebuild | 3 / 6 / 3 (CI) | | | +17.7 mV (tt) |
| 2. eq from phc's fall through two dlygate4sd3_1, nor2b_1, buf_8; 2 um PMOS switches | falls 0.76 ns into the track phase at tt | before rebuild | 3 / - / 3 | +179 / +161 mV (tt / ff) | | +11.6 / +12.9 mV |
| 3. as 2 with a third dlygate4sd3_1 and a nor3_1 that also ends eq when clk rises | falls 1.11 ns into the track phase at tt | before rebuild | 3 / - / 3 | +78 / +76 mV | | +0.4 / +5.6 mV |
| 4. as 3, second stage with rppd loads and a 4 um2 pair | as 3 | rebuilt sampler, dummy driven from the track clock | 3 / 0 / 3 | +27.6 / +10.7 / +49.6 mV | -34.1 / -15.3 / -50.5 mV | -5.8 / -16.9 / +12.4 mV |
| 5. as 4, dummy's gate driven by an inverter on vbst from the switch's gate | as 3 | dummy turns on with the switch's fall | 3 / 3 / - | | | |
| 6. as 4, phc waits for trk through dlygate4sd3_1 instead of dlygate4sd1_1 | as 3 | phc about 0.25 ns later | 0 / 1 / 3 | +27.6 / +10.6 / +49.6 mV | -5.2 / -1.8 / -7.9 mV | -24.0 / -23.2 / -17.7 mV |
| 7. as 4, eq two delay gates long (taken) | falls about 0.7 ns earlier at ss | as 4 | 3 / 3 / 3 | +107.6 / +94.6 / +131.4 mV | -34.1 / -15.3 / -50.5 mV | |

Attempt 5 bent the pedestal to 27 and 52 mV/V at tt and ss (failure note "Sampler: the NMOS-only switch on a clamped tripler") and was not taken. Attempt 6 met the row at tt and brought held within 2 to 8 mV of its settled level at phc's rise, but left only 1.19 ns from phc's rise to the logic's capture at ss, against the extracted slice's 1.24 ns decision at 10 mV; it was not taken. With three delay gates, eq fell as clk rose at ss, while the decision testbench's sampler had already opened, and its kick through the preamplifiers' gate-drain capacitance moved held by about 10 mV, so the extracted slice decided neither 10 mV sample right at ss (decision_time without a value); two delay gates end eq inside the track phase at every corner, and the extracted decision at ss is 1.24 ns.

## Where the memory is (step testbench, tt, ss and ff, schematic, 2026-12-22)

A copy of the step deck that also writes the first stage's output, held, trk, phc and both gates of the sampler shows the following at tt. eq ends about 0.7 ns into the track phase, 1.5 ns before trk falls, while held is still 164 mV above its new level after the step down. The first stage then follows held with a time constant of about 1.3 ns, and at phc's rise it still shows +17 mV after a step down to 7.7 mV below tap 1, where the samples before and after read -28 and +8 mV: about 16 mV of the old sign is left. Held itself settles with a time constant of about 0.27 ns and is within 0.3 mV of the input when trk falls. The trip shift row's 1.2 mV at tt fits the same cause by an estimate that was not simulated: scaled from the full-scale step, a sample 45 mV apart leaves held about 16 mV apart when eq ends, and about 7 % of that, referred to the input, is left in the first stage at phc's rise. With the switch's dummy tied off (sampler attempt 11), step_errors stayed 3, 3 and 3, so the dummy's late charge is not what decides these three samples wrong.

From clk's rise, trk falls after 0.19 / 0.29 / 0.14 ns and phc rises after 0.65 / 1.05 / 0.46 ns at tt / ss / ff; q1 settles 0.2 to 0.6 ns after phc on the schematic, and clk falls at 2.48 ns. So eq could end about 0.4 ns before trk falls, where held would be within about 0.3 mV of a sample 45 mV apart (estimated from held's time constant), but the present end of eq by clk's rise through nor3 and buf_8 comes after trk falls at ss. An earlier edge for the end of eq, or a first stage several times faster, is the next thing to try; neither was simulated.

## What stays open

The step row is missed at every corner (3, 3 and 3), and the trip shift row at tt and ss. The first stage must reach the new held before phc rises: eq must end later in the track phase but before the switch opens at every corner, or the first stage must be faster. Apart from that, the dummy must take back the switch's charge before phc rises without turning on while the switch still conducts, or the shift flatness at tt and ff stays missed.
