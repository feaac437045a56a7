# rimtrip datasheet

rimtrip is a 5-bit, 200 MS/s single-ended flash ADC macro for IHP SG13G2 that measures its own trip points. It is meant for a mixed-signal SoC whose converter no tester can reach. In self-test the macro converts an on-chip ramp that is deliberately not linear, once plain and once shifted up by an unknown constant alpha of about 2 LSB, and accumulates a 32-bin histogram of each. A solver off the macro turns the two histograms into the 31 trip points, endpoint-corrected, without knowing the ramp's shape (stimulus-error identification, after K. L. Parthasarathy et al., "A Histogram Based AM-BIST Algorithm for ADC Characterization Using Imprecise Stimulus", section 2). The self-test measures the trip points that conversion uses, because both share the sampler, the comparators and the ladder.

The macro is the analog block rimtrip_adc (netlist/rimtrip_adc.spice) and the logic block rimtrip_logic (rtl/). The ladder spans refn (0.52 V) to refp (1.00 V), so 1 LSB is 15 mV. The supply range is 1.08 to 1.32 V and the temperature range -40 to 85 C.

## Block diagram

```
 vin  --[mux]--+                                   refp
               |                                     |
 ramp --[mux]--+--[boosted NMOS switch]--------held-+--[comparator 31]--d31--+
   ^                      ^                          |   ...                    |
   |                 rimtrip_clocks                  +--[comparator 1]---d1 ---+--[rimtrip_logic]--code[4:0]
   |                                                 |                              |  hist_data[15:0]
 [rimtrip_ramp]<-------------------------------- refn     sel_ramp, ramp_on, ramp_reset,
                                                           ramp_step, ramp_fast, ramp_trim[3:0]
```

| Block | Function | Reference page |
|---|---|---|
| rimtrip_sampler | static mux of the input and the ramp, thick-oxide NMOS sampling switch with a dummy, clamped two-stage charge pump for its gate level | "Sampler and clocks" |
| rimtrip_clocks | comparator clock phc, track phases trk, trk_b and the equalizing phase eq from clk | "Sampler and clocks" |
| rimtrip_ramp | 20 pF ramp capacitor, cascoded sink with a 4-bit trim, fast and slow settings, 0.6 pF step capacitor for alpha | "Ramp generator" |
| rimtrip_comparator | two-stage static preamplifier whose first stage's outputs are shorted while eq is high, StrongARM, SR latch | "Comparator and slice" |
| rimtrip_slice | four comparators, four rppd ladder units, preamplifier bias | "Comparator and slice", "Slice layout" |
| rimtrip_logic | bubble-tolerant encoder, self-test sequencer, two 32-bin histograms | "rimtrip_logic" |

## Pins

### rimtrip_adc

| Pin | Direction | Function |
|---|---|---|
| vdd, vss | supply | 1.08 to 1.32 V |
| refp, refn | in | ladder ends, 1.00 V and 0.52 V, from low-impedance references |
| vin | in | converter input, 0.52 to 1.00 V for codes 0 to 31 |
| clk | in | 200 MHz sample clock |
| sel_ramp | in | high: the ramp is the converter's input |
| ramp_on, ramp_reset, ramp_step, ramp_fast, trim0 to trim3 | in | ramp control from rimtrip_logic |
| d1 to d31 | out | comparator decisions, high when held lies above the trip |

### rimtrip_logic

| Pin | Direction | Width | Function |
|---|---|---|---|
| clk, rst_n | in | 1 each | sample clock, asynchronous reset active low |
| d | in | 31 | comparator decisions, captured on the falling edge of clk |
| start | in | 1 | starts a self-test when high at a rising edge in idle, ignored while busy |
| fast | in | 1 | 128-sample ramps when high, 512-sample ramps when low |
| single | in | 1 | one ramp pair when high, sixteen when low |
| ramps | in | 2 | 0 or 3: pairs; 1: plain ramps only; 2: shifted ramps only |
| trim | in | 4 | ramp current trim |
| hist_addr | in | 6 | bit 5 selects the shifted histogram, bits 4 to 0 the bin |
| code | out | 5 | converted code |
| busy, pairs, truncated | out | 1, 5, 1 | self-test running; pairs (or ramps) completed; a window ended at its time-out |
| hist_data | out | 16 | count of the addressed bin, valid while busy is low |
| sel_ramp, ramp_on, ramp_reset, ramp_step, ramp_fast, ramp_trim | out | 1 each, trim 4 | to rimtrip_adc |

## Operation

### Conversion

While busy is low the mux passes vin. The sampler tracks while clk is low and holds from just before the rising edge, the comparators decide while clk is high, and the logic captures their decisions on the falling edge and counts the ones, so a single bubble or sparkle moves the code by one at most. The latency from a sample to its code is given in the reference page "rimtrip_logic", section "Latency".

### Self-test

A pulse on start runs the self-test with the settings latched at that edge. Each ramp is held in reset at vdd for 32 cycles and released. In a shifted ramp ramp_step rises two cycles after release, and the step capacitor lifts the ramp by alpha. From 8 cycles after release every sample is counted in the histogram of its kind, until 8 samples of code 0 have been seen or the time-out of 384 cycles (fast) or 1536 cycles (slow) is reached, which sets truncated. With single high one pair runs, otherwise sixteen. busy falls after the last ramp, and the histograms are then read through hist_addr, 64 addresses of 16 bits.

| Setting | Samples for 32 LSB | Use |
|---|---|---|
| fast, one pair | 128 | a quick look at the trip points (about 4 samples a code) |
| slow, sixteen pairs | 512 | the trip points to 0.1 LSB (256 samples a code over both histograms) |
| ramps = 1, plain only | 128 or 512 | a missing-code check: a bin at zero marks a code that no sample gave |
| ramps = 2, shifted only | 128 or 512 | the same with the shifted ramp |

The trim sets the ramp current. It must be chosen, once per part and setting, so that the span is 128 or 512 samples within 10 %: a plain-only ramp is run at a trim and the samples between codes 31 and 0 are counted. The trims chosen by the benches are given with the figures below.

### Solving

`rimtrip.solver.solve(plain, shifted, ramps, window)` in python/rimtrip/solver.py takes the two histograms, the number of ramps of each kind and the time-out, and returns the trip points in endpoint-corrected LSB and alpha. It fits the ramp as a Legendre polynomial of the crossing times, starting at order 3 and raising the order until the fit's residual is within the rms of uniform quantization. It refuses unequal ramp counts, end bins with fewer than 2 samples a ramp, a shifted crossing that is not later than the plain one, a bin above ramps times the window, and a residual above its worst-case bound, because each of these comes from a broken or misread self-test.

## Timing

| Quantity | Value |
|---|---|
| clock | 200 MHz (5 ns), 300 MHz shown at ss as a stretch figure |
| comparators evaluate | while phc is high; phc rises 0.76, 1.18 and 0.55 ns after clk at tt, ss and ff, and 1.21 ns with ss devices at 1.08 V and 85 C (decision testbench under the converter's phc and eq loads, extracted slice, `signoff sim`, 2026-12-24) |
| decision at 10 mV | at most 1.5 ns after phc rises; 1.05 ns at ss and 1.14 ns with ss devices at 1.08 V and 85 C, every decision right (the same runs) |
| capture of d | falling edge of clk; at ss the last decision at 10 mV comes 0.27 ns before clk falls at the pin, 0.16 ns with ss devices at 1.08 V and 85 C (the same runs) |
| reset of a ramp | 32 cycles |
| step after release | 2 cycles |
| window opens | 8 cycles after release |
| window closes | 8 samples of code 0, or the time-out of 384 (fast) or 1536 (slow) cycles |

## Figures

Every figure names its run and its netlist. "CI" is the whole CI run on a clean clone of commit 6092c99 (2026-12-21), schematic; later commits changed the front end (eq, the NMOS-only sampler, the clocks for the drawn slices), so the rows from that run describe the design of then, and the README's results give the later figures. "sim" is a `signoff sim` run of the same day at tt, schematic, and "sim 2026-12-24" and "sim 2026-12-25" those of the design of those days; the design as built is that of 2026-12-25, whose second preamplifier stage is no longer shorted while eq is high. The model rows use the real-number model in model/, which takes the swept trip points and the held-node curves of the same bench run.

| Figure | Limit | tt (1.20 V, 27 C) | ss (1.08 V, -40 C) | ff (1.32 V, 85 C) | Run, netlist |
|---|---|---|---|---|---|
| offset sigma in operation, lowest tap, 30 samples | 4 mV (3 mV stretch) | | 3.41 mV | | offset, sim 2026-12-25, extracted slice, trip read after two eq pulses at 200 MS/s |
| decision time at 10 mV | 1.5 ns | 0.414 ns | 0.674 ns | 0.310 ns | decision, CI, schematic |
| decision time at 10 mV, under the converter's phc and eq loads | 1.5 ns | 0.568 ns | 1.018 ns | 0.403 ns | decision, sim 2026-12-25, extracted slice, no wrong decision of 20 (reference page "Comparator and slice") |
| fastest decision, 200 mV | | 0.265 ns | 0.440 ns | 0.192 ns | decision, CI, schematic |
| held capacitance swing over the span | 1.5 % of the ramp node | 1.10 % | 0.79 % | 1.27 % | heldcap, CI, schematic |
| wrong decisions of comparator 1 after a full-scale step (in the whole converter the comparators nearest the new sample also keep the last sample's sign, so the code can be several LSB off) | 0 | 3 | 3 | 3 | step, sim 2026-12-25, schematic |
| pump start-up from 0 V | 1000 ns | 38.8 ns | 64.6 ns | 28.7 ns | startup, CI, schematic |
| codes seen, both fast ramps | all 32 | 32 | 32 | 32 | converter, CI, schematic |
| code reversals | 0 | 0 | 0 | 0 | converter, CI, schematic |
| codes seen at 300 MS/s (stretch) | all 32 | | 32 (trim 15) | | converter, CI, schematic |
| fast span (trim) | 128 samples within 10 % | 122.7 (7) | 130.1 (9) | 132.3 (4) | converter, CI, schematic |
| shift flatness, fast pair | 0.05 LSB | 0.0546 LSB | 0.0613 LSB | 0.0474 LSB | converter, CI, schematic |
| shift, fast pair | about 2 LSB | 1.82 LSB | 1.84 LSB | 1.79 LSB | converter, CI, schematic |
| slow span (trim) | 512 samples within 10 % | 511.4 (5) | 496.6 (8) | 499.6 (3) | model bench, CI, schematic |
| shift flatness, slow pair | 0.05 LSB | 0.0295 LSB | 0.0680 LSB | 0.0293 LSB | model bench, CI, schematic |
| solved trip points, 256 samples a code, rms | 0.1 LSB | 0.046 LSB | 0.101 LSB | 0.025 LSB | model bench, CI, model |
| solved trip points, worst | 0.25 LSB | 0.084 LSB | 0.167 LSB | 0.046 LSB | model bench, CI, model |
| solved alpha against the held-node shift | 0.05 LSB | 0.0008 LSB | 0.0035 LSB | 0.0006 LSB | model bench, CI, model |
| plain histogram read as a straight ramp, worst error | at least 0.5 LSB | 0.77 LSB | 0.61 LSB | 0.67 LSB | model bench, CI, model |
| model against transistors, samples differing on a 128-sample ramp | 4 | 9 | 17 | 21 | converter, CI, model and schematic |
| the same with all 31 trips swept through the whole converter | 4 | 1 | | | converter, sim, model and schematic |
| largest code difference | 1 | 1 | 1 | 1 | converter, CI, model and schematic |
| DNL, worst, from trips swept through the whole converter | | 0.011 LSB | | | converter, sim, schematic |
| INL, worst, endpoint-corrected, the same trips | | 0.024 LSB | | | converter, sim, schematic |
| comparator noise, input-referred, estimate from .noise | | 0.67 mV | 0.50 mV | 0.93 mV | model bench, CI, schematic |
| power of the analog macro converting | | 1.80 mW | 1.28 mW | 2.47 mW | converter, CI, schematic, without the drawn slices' clk and eq wiring; with all seven slices drawn and extracted it exceeds 3.2 mW at tt (below) |
| power of the routed logic converting | | 1.34 mW | | | flow, CI, routed netlist with extracted parasitics |
| total power converting, missed | 3.2 mW | 4.11 mW (2.78 mW analog macro, schematic, and 1.32 mW routed logic) | | | goal total_power_mw, open; whole CI run on a clean clone of 0e136f8 (README's results) |
| logic: route violations, setup and hold slack (slow and fast, 5 % derate) | 0, 0, 0 | 0, 0.413 ns, 0.105 ns | | | flow, CI |
| logic bench failures, unknown outputs after reset | 0, 0 | 0, 0 | | | logic, CI, Icarus |

The model misses the transistors in CI because the converter bench's trip points in that run came from sampler copies moved by a sweep through the whole converter whose trials followed one 60 mV lower, which the comparator remembers (failure note "Trip sweep: a sampler copy misses the other comparators' kick"). The solved trip points at ss miss 0.1 LSB rms by the bow that the shift's 0.068 LSB change across the span gives. Both rows, the shift flatness at ss and the full-scale step are on signoff/pending. The DNL and INL of the CI run (0.08 to 0.39 LSB) come from the same moved trips and are not the converter's, so the table gives the sweep through the whole converter.

The analog macro's power above is the schematic's. With all seven slices drawn and extracted and the clocks as built, the analog macro alone draws more than the 3.2 mW of the total power row while converting at tt: 3.23 mW, counting vdd, refp and refn, for a staircase of half an LSB a sample at 200 MS/s (a deck written once for this and not kept in the project, ngspice alone, reltol 1e-3, 2026-12-24; 2.80 mW in the same deck with the schematic slices, which carry the drawn clk and eq wiring). The logic's power cannot bring the total under 3.2 mW by itself.

The comparator noise is the two preamplifier stages' output noise from 10 kHz to 100 GHz over their gain, from .noise with the comparator in reset. ngspice has no periodic noise analysis, so the StrongARM's own noise is left out. The model's histograms use it as a seeded Gaussian on every decision.

### Yield

A Monte Carlo of 1000 samples in the model (fixed seed) draws each comparator's offset with a sigma of 4 mV, the specification's bound for the offset, and each ladder unit with a relative sigma of 0.65 % (640 units from the kit's mismatch models, `make ladder-mismatch`), around the swept trip points of each corner. At ss, the corner at 1.08 V, 879 of 1000 samples are free of missing codes; 848 at tt and 845 at ff (model bench, CI, model).

## Curves

![Held-node ramps](plots/ramps.png)

The plain and shifted held-node ramps of a slow pair and their difference in LSB (model bench, tt, schematic, CI). The difference is alpha, and its change across the span is the shift flatness.

![Histograms](plots/histograms.png)

The model's two histograms of sixteen slow pairs with comparator noise (model bench, tt, CI). The uneven bins are the trip points' own spacing and the ramp's bend.

![Trip points](plots/trips.png)

The solved trip points and the plain histogram's straight-ramp reading, each against the swept trip points (model bench, tt, CI). The solved points' bow is what the shift's change across the span gives: 0.0295 LSB of 1.86 LSB bows them by about 2.9 times that share, 0.046 LSB rms.

![Decision time](plots/decision_curve.png)

Decision time of comparator 1 against overdrive (`make decision-curve`, schematic, doc/tables/decision_curve.csv).

![Slice layout](slice_layout.png)

The drawn slice of four comparators and four ladder units (reference page "Slice layout").

## Open items

signoff/pending lists every row that is not met, with its figure and reason. Among them are the shift flatness at ss, the full-scale step and the logic's total power goal.
