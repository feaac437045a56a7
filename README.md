# rimtrip

rimtrip is a 5-bit, 200 MS/s single-ended flash ADC macro for IHP SG13G2 that measures its own trip points. In self-test it converts an on-chip ramp that is deliberately not linear, once plain and once shifted by an unknown constant alpha of about 2 LSB, and accumulates a 32-bin histogram of each. A solver turns the two histograms into the 31 trip points, endpoint-corrected, without knowing the ramp's shape (stimulus-error identification, after K. L. Parthasarathy et al., "A Histogram Based AM-BIST Algorithm for ADC Characterization Using Imprecise Stimulus", section 2). The converter is meant for a mixed-signal SoC whose converter no tester can reach.

```
 vin  --[TG]--+                                   refp
              |                                     |
 ramp --[TG]--+--[boosted NMOS + PMOS switch]--held-+--[comparator 31]--d31--+
   ^                      ^                         |   ...                    |
   |                 rimtrip_clocks                 +--[comparator 1]---d1 ---+--[rimtrip_logic]--code[4:0]
   |                                                |                              |  hist_data[15:0]
 [rimtrip_ramp]<------------------------------- refn     sel_ramp, ramp_on, ramp_reset,
                                                          ramp_step, ramp_fast, ramp_trim[3:0]
```

The ladder spans 0.52 V (refn) to 1.00 V (refp), so 1 LSB is 15 mV, and the macro runs from 1.08 to 1.32 V over -40 to 85 C.

## Results

The slice of four comparators with its ladder segment is drawn and extracted. signoff/rimtrip_slice.toml judges the drawn slice (DRC, LVS and the decision row on the extracted netlist), while signoff/rimtrip.toml simulates every block as a schematic with estimated wire loads, because the whole converter on the extracted slices did not run through (signoff/pending, slice_extracted_in_models). The sign-off corners are tt (1.20 V, 27 C), ss (1.08 V, -40 C, slow passives) and ff (1.32 V, 85 C, fast passives).

"CI" below is the whole CI run on a clean clone of commit 435c00e on this machine (2026-12-21), schematic: `signoff run signoff/rimtrip.toml` ended SIGNOFF OPEN, with everything that failed on signoff/pending, and `signoff run signoff/rimtrip_slice.toml` ended SIGNOFF PASS; the whole run took 73 minutes. The converter bench runs at reltol 2e-4 at ss, where 1e-3 stops with "Timestep too small" (failure note "Converter bench: time step too small at ss"). "sim, extracted" is a `signoff sim` run of an earlier commit of the same day, made while rimtrip.toml carried the slice's layout, on the same circuit. signoff/pending lists every row that is not met yet, with its figure and reason.

| Row | Limit | tt (1.20 V, 27 C) | ss (1.08 V, -40 C) | ff (1.32 V, 85 C) | Run, netlist |
|---|---|---|---|---|---|
| offset sigma, lowest tap, 30 samples | 4 mV (3 mV stretch) | | 3.58 mV | | offset, CI, schematic |
| offset sigma, lowest tap, 30 samples | 4 mV (3 mV stretch) | | 3.49 mV | | offset, sim, extracted |
| decision time at 10 mV | 1.5 ns | 0.414 ns | 0.674 ns | 0.310 ns | decision, CI, schematic |
| decision time at 10 mV | 1.5 ns | 0.719 ns | 1.165 ns | 0.551 ns | decision, sim, extracted |
| fastest decision at 200 mV | | 0.265 ns | 0.440 ns | 0.192 ns | decision, CI, schematic |
| comparator energy a decision | | 201 fJ | 130 fJ | 296 fJ | decision, CI, schematic, with the preamplifier's static current |
| held capacitance swing over 0.52 to 1.00 V | 1.5 % of the ramp node | 1.10 % | 0.79 % | 1.27 % | heldcap, CI, schematic |
| wrong decisions after a full-scale step | 0 | 3 | 6 | 3 | step, CI, schematic |
| pump start-up from 0 V | 1000 ns | 38.8 ns | 64.6 ns | 28.7 ns | startup, CI, schematic |
| codes seen in the self-test, least of both ramps | all 32 | 32 | 32 | 32 | converter, CI, schematic |
| code reversals, both ramps | 0 | 0 | 0 | 0 | converter, CI, schematic |
| codes seen at 300 MS/s, least of both ramps (stretch) | all 32 | | 32 (trim 15) | | converter at 300 MHz, CI, schematic |
| power of the analog macro while converting | 3.2 mW at tt | 1.80 mW | 1.28 mW | 2.47 mW | converter, CI, schematic |
| fast span from the plain histogram | 128 samples within 10 % | 122.7 (trim 7) | 130.1 (trim 9) | 132.3 (trim 4) | converter, CI, schematic |
| shift flatness at the held node, fast pair | 0.05 LSB | 0.0496 LSB | 0.0612 LSB | 0.0456 LSB | converter, CI, schematic |
| shift at the held node, fast pair | about 2 LSB | 1.82 LSB | 1.84 LSB | 1.79 LSB | converter, CI, schematic |
| shift flatness at the held node, slow pair | 0.05 LSB | 0.0291 LSB | 0.0692 LSB | 0.0289 LSB | model bench at reltol 1e-4, CI, schematic |
| shift at the held node, slow pair | about 2 LSB | 1.86 LSB | 1.87 LSB | 1.81 LSB | model bench, CI, schematic |
| slow span at the held node | 512 samples within 10 % | 498.2 (trim 7) | 499.1 (trim 11) | 492.0 (trim 4) | model bench, CI, schematic |
| fast span, ramp with the held node's load | 128 samples within 10 % | 123 (trim 7) | 132 (trim 9) | 133 (trim 4) | make crossings, schematic |
| slow span, ramp with the held node's load | 512 samples within 10 % | 503 (trim 7) | 502 (trim 11) | 496 (trim 4) | make crossings, schematic |
| sampler on-resistance, switch and mux, worst over 0.52 to 1.00 V | 1 kOhm (plan) | 307 Ohm | 865 Ohm | 262 Ohm | make sampler-deck and the same deck at tt and ff, schematic, before the corners work; 876 Ohm at worst over the four crossings (reference page "Crossings") |

The held node's capacitance used to rise from 0.73 to 2.0 pF over the span, which moved alpha by 10 % and made the shift flatness 0.16 LSB. The first stage now keeps its input devices saturated, and the ramp capacitor is 20 pF (failure note "Held node: capacitance that rises with voltage"), which brought both flatness rows within 0.05 LSB at tt and ff. At ss the slow pair is still 0.069 LSB and the fast pair 0.061 LSB: the ramp node alone gives 0.025 LSB there, and the rest is the sampler's pedestal, which bends at mid-span where the PMOS half of the switch turns on (failure note "Shift flatness at ss: the sampler's pedestal bends where the PMOS switch turns on"). The step row is missed at every corner (failure note "Full-scale step: comparator 1 keeps the last sample"). The crossings (ss at 1.32 V and -40 C, ff at 1.08 V and 85 C, and the passives against the transistors) are in the reference page "Crossings", where the offset misses 4 mV at three of the four.

The model bench runs at reltol 1e-4 with gear integration, because at 1e-3 its slow pair stops with "Timestep too small" (failure note "Model bench: time step too small at reltol 1e-3"); on the design before the held-node change, 1e-4 gave the same slow-pair flatness at tt as 1e-5 (0.1631 LSB both, `make reltol-case`).

The real-number model (model/) plays the simulated plain and shifted held-node curves through the sampler, the ladder and the comparators into the unchanged rimtrip_logic in Icarus. Its trip points come from a sweep that bisects each comparator's input to 0.05 mV at the held node at the rising edge of phc (python/rimtrip/trip_sweep.py). The model bench plays sixteen slow pairs with the comparator noise estimated from .noise and solves them; in a `signoff sim` run at tt (schematic) the solved trip points were within 0.046 LSB rms and 0.084 LSB worst of the swept ones, alpha within 0.0008 LSB of the held-node shift, and a plain histogram read as from a straight ramp missed by 0.77 LSB. The converter bench compares the model without noise with the transistors on both 128-sample ramps: 1 and 0 samples differed, by one code, at tt (`signoff sim`, schematic). The logic bench (model/rimtrip_logic_bench.sv) and the reset test run in Icarus, and the flow bench (flow/run.py) places and routes rimtrip_logic with the kit's stock OpenROAD flow: 0 route violations, setup slack 0.413 ns and hold slack 0.105 ns at the slow and fast corners with a 5 % derate, 1.34 mW while converting (`signoff sim`, doc/logic.md). The datasheet (doc/datasheet.md) gathers the figures and the curves.

The unit tests (104 passed and 1 listed miss in CI) include the logic's testbench in Icarus, the solver's tests with one listed miss (tests/test_solver.py), and tests of the decks' own measurements (tests/test_deck_measures.py), which run the heldcap, startup and step decks' analyses on circuits with known answers. The three planted faults (alpha sign, doubled step, a pump of thick-oxide devices) and the slice's layout fault (a missing via in the ladder, caught by LVS) were caught in CI.

CPU time of each bench (this machine, one ngspice thread a run, CI unless named): offset about 4.5 CPU minutes for 30 samples (ss), decision about 0.3 minutes, heldcap 0.6 minutes, step 1.1 to 1.4 minutes, startup 2.1 to 2.4 minutes, a ramp trim trial 2 to 6 s (these from the CI run of c9d45d8, on the same circuit). The converter's two processes took 20.5 and 22.0 CPU minutes at tt (232 and 245 cycles), 38.6 and 41.7 at ss at reltol 2e-4 (212 and 226 cycles), 25.2 and 27.4 at ff (279 and 293 cycles), and 35.6 and 38.4 at ss and 300 MS/s (217 and 232 cycles), at the lower priority beside the model bench; with fewer runs beside it (`signoff sim`) the ss pair took 33.7 and 34.7 and a tt pair 13.0 and 13.1. The model bench's took 28.7 and 32.0 at tt, 25.4 and 28.9 at ss and 30.9 and 32.6 at ff. The spec group of signoff/rimtrip.toml took 67 minutes of the CI run's 73.

## Blocks

| Cell | File | Contents |
|---|---|---|
| rimtrip_sampler | netlist/rimtrip_sampler.spice | static mux (thick-oxide NMOS at a boosted level beside a thin-oxide PMOS), sampling switch of the same kind with dummies, a charge pump for the boosted level and its level shifters |
| rimtrip_ramp | netlist/rimtrip_ramp.spice | 20 pF cap_cmim, thick-oxide reset switch to vdd, 0.6 pF step capacitor whose bottom plate goes to refp for the shifted ramp, cascoded sink of unit legs with a 4-bit trim and a fast and a slow setting, and the sink bias that settles along an RC after release |
| rimtrip_comparator | netlist/rimtrip_comparator.spice | two-stage static preamplifier, NMOS-input StrongARM and NAND SR latch; the first stage is also the cell rimtrip_comparator_input |
| rimtrip_slice | netlist/rimtrip_slice.spice, layout/rimtrip_slice.py | four comparators, four rppd ladder units and their preamplifiers' bias generator, drawn by a gdstk script (reference page "Slice layout") |
| rimtrip_clocks | netlist/rimtrip_clocks.spice | non-overlapping comparator and track phases from clk, in kit standard cells |
| rimtrip_adc | netlist/rimtrip_adc.spice | the level above: sampler, ramp, clocks, seven slices and the top segment |
| rimtrip_logic | rtl/ | bubble-tolerant encoder, the self-test sequencer and the clock-gated histograms, see doc/logic.md; placed and routed by the kit's OpenROAD flow from flow/ |
| real-number model | model/ | the sampler, the ramp, the ladder and the comparators in SystemVerilog around the unchanged rimtrip_logic, run in Icarus by python/rimtrip/model.py |

The solver is `rimtrip.solver.solve(unshifted, shifted, ramps=1, window=None, order=None)` in python/rimtrip/solver.py. It takes two lists of bin counts summed over ramps (any power of two of bins) and returns `trip_lsb` (endpoint-corrected trip points) and `alpha_lsb`. With order=None it raises the ramp polynomial's order from 3 until the fit's residual rms is within the rms of uniform quantization. It refuses unequal ramp counts, an end bin with fewer than 2 samples a ramp, a shifted crossing that is not later than the plain one, a bin above ramps times the window, and a fit residual above its bound.

## Using it

The self-test of the whole converter on transistors at tt, with the logic in cosimulation, prints the codes of both ramps, the two histograms read back through hist_addr, and the solved trip points and alpha:

    make selftest

The plain and the shifted ramp run as two ngspice processes at once, each from power-up with the logic in the one-ramp mode of its kind, so the run takes about half an hour on two cores.

The unit tests, then `signoff run` on every configuration in signoff/, then the list of open items:

    make test

Both commands install the Python packages they need (requirements.txt). The machine must have ngspice with d_cosim, Icarus Verilog, Yosys, Magic, Netgen, KLayout with a Python that has its module named by $PYTHON_EXE, the IHP SG13G2 kit under $PDK_ROOT, and the sign-off command `signoff`, which the project needs and does not contain. Its last line is the verdict, and only SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything that failed is on signoff/pending.

Other targets: `make tables` (gm/ID, threshold, switch and delay tables in doc/tables), `make crossings` (ramp head, span, tail and leakage at the corners and crossings), `make sampler-deck` (on-resistance, pedestal and boosted level at ss and -40 C), `make reltol-case` (the model bench's slow pair at three tolerances, six processes, about an hour and a half), `make history-case` (a shifted ramp alone against the same ramp after a plain one), `make crossing-benches` (the short benches at the crossings, reference page "Crossings"), `make layout` (the slice's GDS in build/layout, which `make test` builds first), `make layout-png` (doc/slice_layout.png), `make decision-curve` (comparator 1's decision time from 1 to 200 mV at tt, ss and ff, doc/tables/decision_curve.csv and its plot), `make datasheet-plots RUN=folder LABEL=text` (the datasheet's ramp, histogram and trip-point plots from a model bench run folder), `make replica-check` (the trip sweep of the lowest slice through its sampler copy against the whole converter) and `make ladder-mismatch` (one ladder unit's mismatch from the kit's models).

The datasheet is doc/datasheet.md.

## Repository

| Folder | Contents |
|---|---|
| netlist/ | the SPICE subcircuits |
| rtl/ | rimtrip_logic, its submodules and the cosimulation wrapper |
| model/ | the real-number SystemVerilog model, its run harnesses, the logic bench and the reset test |
| flow/ | the OpenROAD configuration of rimtrip_logic, its constraints and the script of the flow bench |
| python/rimtrip/ | the solver, the command benches and their shared code, the trip sweep, the model's driver, the table and plot generators |
| benches/ | ngspice decks, and benches/crossings.toml with the passive crossings |
| layout/ | the gdstk script of the slice, the PCell helper it runs in KLayout's Python, and the script of the layout picture |
| tests/ | unit tests; tests/cases holds inputs the project writes, tests/faults the planted bugs |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| doc/ | the datasheet, reference pages, the design review table, design failure notes, tables and plots |
