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

## Attempts on the release of eq, the sampler's edges and the StrongARM (2026-12-22)

Step testbench and history testbench on the schematic, decision testbench on the extracted slice (`signoff sim signoff/rimtrip_slice.toml decision` after `make layout`), one ngspice thread a run. The runs are named as in the project's working folders. trip_shift is the history testbench's figure against 0.1 mV.

| Run | Change from the design of a1d6f4d | step_errors tt / ss / ff | trip_shift tt / ss / ff | Extracted decision at 10 mV tt / ss / ff |
|---|---|---|---|---|
| e1 | eq ends after a third, short delay gate (dlygate4sd1_1) | 3 / 0 / - | | |
| e2 | eq ends after three dlygate4sd3_1 | 3 / 0 / 3 | 0.49 / none / 0.92 mV | |
| e3 | eq ends when clk rises (nor of phc and clk alone) | 6 / 0 / - | none at tt | |
| d1, d2, d3 | StrongARM tail 2u, then also latch NMOS 4u and PMOS 2u, then tail 4u | | | ss 1.13, 0.98, 0.91 ns (1.24 before) |
| c1 | d3, and phc waits for trk through dlygate4sd3_1 | 3 / 0 / 3 | | |
| c3 | c1 with eq as e2 | 0 / 0 / 3 | | |
| c4 | c1 with eq as e3 | 0 / 3 / 3 | | ss 1.04 ns |
| s1 | c4 with a 72u pull-down of the switch's gate, driven by inv_8 | 3 / 3 / 2 | | |
| s2 | s1 with the dummy's driver four times stronger | 0 / 0 / 0 | 0.033 / none / 0.106 mV | |
| s3 | s2 with the gate's pull-up twice as strong | 0 / 0 / 0 | 0.030 / 0.025 / 0.111 mV | none / 1.10 / none |
| x1 to x7 | s3 with the second-stage pair halved, the first stage at twice the current and half the load, both, the StrongARM pair halved, or phc one or two more delay gates after trk | | | none at tt and ff, except phc two dlygate4sd3_1 after trk (0.57 ns at tt, none at ff) |
| s5 (taken) | s3 with eq as in a1d6f4d | 3 / 3 / 3 | 1.03 / 0.82 / 1.53 mV | 0.51 / 0.88 / 0.37 ns |

In e1 to e3 the errors at tt come from held, which still moves when phc rises (stage at phc's rise -0.4 mV at tt in e1, -14.2 mV at ss). At ff with c3 the delay gates end eq 1.15 ns before clk rises, while held is still 38 mV off, and the second stage carries the old sign at phc's rise (+28 mV for a sample 4 mV below tap 1). With c4 at ss the switch's gate falls over 0.6 ns and the dummy starts to rise during that fall, so held dips by 17 mV after eq has ended and the first stage follows the dip. s1 made the switch open in about 0.3 ns, but the dummy then took 0.65 ns, and held dipped by 44 mV. s2 and s3 finish the dummy within about 0.5 ns of the switch opening, and with eq ending when clk rises every decision of the step testbench is right at every corner on the schematic. The history testbench at ss with s2 printed no trip shift, because its last bisection step, 25 uV from the trip, left q1 between the rails at the capture and the testbench takes that as a lost decision.

With eq ending when clk rises, the preamplifier has only the time from clk's rise to phc's rise to reach the new sample: about 0.45 ns at tt in the decision testbench, where the extracted first stage reaches 3.6 mV and the second 2.0 mV for a 10 mV input. The extracted StrongARM then resolves the same way for both signs, because the wire of its drawn outputs is not balanced (q1 couples 1.25 fF to out_p and 0.49 fF to out_n, eq_b 1.92 and 0.91 fF) and its offset from that exceeds the few mV on its inputs. A faster preamplifier at twice the first stage's current did not bring the decision back (x5, x7), because the second stage, on 35 kOhm loads, is nearly as slow as the first. phc two delay gates later gave a decision at tt (x4), but at ss it would rise about 1.75 ns after clk, and the logic captures at clk's fall, 2.48 ns after it, against the extracted decision of about 1.1 ns.

s5 keeps eq's release of a1d6f4d and takes the rest. It does not remove the memory, but held is within 2.7 mV of its settled level when phc rises after a sample near tap 1 (against 15 to 50 mV), the extracted decision is faster at every corner, and the pedestal's bend is met at every corner (failure note "Sampler: the NMOS-only switch on a clamped tripler").

## A third delay gate on the design as built (2026-12-22)

The design of da5e99e (sampler s3, eq two dlygate4sd3_1 after phc) with one more delay gate before eq's release, so that held has settled further when the preamplifier is let go but the stages have less time to build up before phc. Step and history testbenches on the schematic, decision testbench on the extracted slice, `signoff sim`, one thread a run (step 1.3 to 1.7 CPU minutes, history 3.0 to 4.0, decision 0.5 to 0.75).

| Run | Third delay gate | step_errors tt / ss / ff | trip_shift tt / ss / ff | Extracted decision at 10 mV tt / ss / ff |
|---|---|---|---|---|
| e4 | dlygate4sd3_1 | 3 / 0 / 3 | 0.386 / 0.146 / 0.770 mV | 0.521 / none / 0.374 ns |
| e4b | dlygate4sd1_1 | 3 / 3 / 3 | 0.711 / 0.407 / 1.253 mV | 0.515 / 1.150 / 0.371 ns |

A later release cuts the trip shift by a factor of 2 to 6, but not to 0.1 mV, and with the longer delay the extracted slice made no decision at ss, as with three delay gates before. Neither was taken.

## Where the trip shift is, and faster stages (2026-12-22)

A copy of the history testbench at tt (design of da5e99e, schematic, 20 CPU s) ran the same trial, 2 mV below the centred tap, once after a sample 60 mV lower and once after one 15 mV lower, and wrote the slice's internal nodes. At phc's rise held minus tap was -9.162 and -9.133 mV, 0.03 mV apart, so held carries no memory there. The first stage's output difference was -12.88 and -12.05 mV (0.83 mV apart) and the second stage's -14.71 and -10.83 mV (3.9 mV apart, about 0.87 mV at the input through both gains), against the row's figure of 1.05 mV at tt. One nanosecond before phc the second stage's outputs were 6.4 mV apart. The memory is the two stages' settling from eq's release, and the second stage carries most of it. Held was still moving by 12 mV in the last 0.5 ns before phc as the switch and its dummy turn over, the same in both histories.

Step and history testbenches on the schematic, decision testbench on the extracted slice, `signoff sim`, one thread a run. The first stage's load is mostly the second stage's pair, so halving that pair halves the first stage's time constant; halving the second stage's load resistors at twice its current halves its own.

| Run | Change from da5e99e | step_errors tt / ss / ff | trip_shift tt / ss / ff | Extracted decision at 10 mV tt / ss / ff |
|---|---|---|---|---|
| p1 | second-stage pair 2u instead of 4u (2 um2) | 3 / 3 / 3 | 0.763 / 0.621 / 1.076 mV | 0.518 / 0.886 / 0.375 ns |
| p2 | p1 with eq after three dlygate4sd3_1 (e4) | 2 / 0 / 3 | 0.313 / none / 0.582 mV | 0.526 / none / 0.378 ns |
| p3 | p1 with the second stage at twice its current (tail 4u) on loads of half the value (rppd w 1u) | 3 / - / - | 0.601 mV / - / - | not drawn: the layout script found no room for the wider tail |
| p4 | the second stage as in p3, pair as built | 3 / - / - | 0.917 mV / - / - | not drawn |

Halving either time constant, or both, cuts the trip shift by 13 to 43 % at tt, far short of the factor of 10 the row asks; p3 would also add about 0.3 mW. None was taken.

## What stays open

The step row and the trip shift row are missed at every corner. Ending eq when clk rises removes the memory on the schematic (s3), and it needs two things that the design does not have yet: a preamplifier whose two stages reach several times the drawn StrongARM's offset within about 0.5 ns of clk's rise, and a drawn StrongARM whose outputs carry balanced wire. From the stages' time constants (about 1.3 ns for the first stage on the schematic, more on the extracted slice) the first would take about three times the preamplifier's current, which the power budget does not leave (an estimate, not simulated); the second is a change of the slice's router. With eq ending earlier, held must instead settle within a fraction of a millivolt about 1 ns after trk rises, where the switch's gate now starts to rise about 0.5 ns after trk.
