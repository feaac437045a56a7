# rimtrip

rimtrip is a 5-bit, 200 MS/s single-ended flash ADC macro for IHP SG13G2 that measures its own trip points. In self-test it converts an on-chip ramp that is deliberately not linear, once plain and once shifted by an unknown constant alpha of about 2 LSB, and accumulates a 32-bin histogram of each. A solver turns the two histograms into the 31 trip points, endpoint-corrected, without knowing the ramp's shape (stimulus-error identification, after K. L. Parthasarathy et al., "A Histogram Based AM-BIST Algorithm for ADC Characterization Using Imprecise Stimulus", section 2). The converter is meant for a mixed-signal SoC whose converter no tester can reach.

```
 vin  --[TG]--+                                   refp
              |                                     |
 ramp --[TG]--+--[boosted NMOS switch]--------held-+--[comparator 31]--d31--+
   ^                      ^                         |   ...                    |
   |                 rimtrip_clocks                 +--[comparator 1]---d1 ---+--[rimtrip_logic]--code[4:0]
   |                                                |                              |  hist_data[15:0]
 [rimtrip_ramp]<------------------------------- refn     sel_ramp, ramp_on, ramp_reset,
                                                          ramp_step, ramp_fast, ramp_trim[3:0]
```

The ladder spans 0.52 V (refn) to 1.00 V (refp), so 1 LSB is 15 mV, and the macro runs from 1.08 to 1.32 V over -40 to 85 C.

## Results

The slice of four comparators with its ladder segment is drawn and extracted. signoff/rimtrip_slice.toml judges the drawn slice (DRC, LVS and the decision row on the extracted netlist), while signoff/rimtrip.toml simulates every block as a schematic with estimated wire loads, because the whole converter on the extracted slices did not run through (signoff/pending, slice_extracted_in_models). The sign-off corners are tt (1.20 V, 27 C), ss (1.08 V, -40 C, slow passives) and ff (1.32 V, 85 C, fast passives).

"CI" below is the whole CI run on a clean clone of commit 6092c99 on this machine (2026-12-21, 72 minutes for signoff/rimtrip.toml), schematic unless named. `signoff run signoff/rimtrip.toml` ended SIGNOFF FAIL there only because trip_rms and model_samples were not yet on signoff/pending, and the run stopped before signoff/rimtrip_slice.toml; the commit after it (8bea032) adds those two rows and changes nothing else that runs. The slice's configuration, unchanged since, ended SIGNOFF PASS in the CI run of 435c00e. The converter bench runs at reltol 2e-4 at ss, where 1e-3 stops with "Timestep too small" (failure note "Converter bench: time step too small at ss"). "sim, extracted" is a `signoff sim` run of an earlier commit, made while rimtrip.toml carried the slice's layout, on the same circuit. signoff/pending lists every row that is not met yet, with its figure and reason. The datasheet (doc/datasheet.md) gathers these figures with the model's and the logic's.

| Row | Limit | tt (1.20 V, 27 C) | ss (1.08 V, -40 C) | ff (1.32 V, 85 C) | Run, netlist |
|---|---|---|---|---|---|
| offset sigma, lowest tap, 30 samples | 4 mV (3 mV stretch) | | 3.58 mV | | offset, CI |
| offset sigma, lowest tap, 30 samples | 4 mV (3 mV stretch) | | 3.49 mV | | offset, sim, extracted |
| decision time at 10 mV | 1.5 ns | 0.414 ns | 0.674 ns | 0.310 ns | decision, CI |
| decision time at 10 mV | 1.5 ns | 0.719 ns | 1.165 ns | 0.551 ns | decision, sim, extracted |
| fastest decision at 200 mV | | 0.265 ns | 0.440 ns | 0.192 ns | decision, CI |
| held capacitance swing over 0.52 to 1.00 V | 1.5 % of the ramp node | 1.10 % | 0.79 % | 1.27 % | heldcap, CI |
| wrong decisions after a full-scale step | 0 | 3 | 6 | 3 | step, CI |
| pump start-up from 0 V | 1000 ns | 38.8 ns | 64.6 ns | 28.7 ns | startup, CI |
| codes seen in the self-test, least of both ramps | all 32 | 32 | 32 | 32 | converter, CI |
| code reversals, both ramps | 0 | 0 | 0 | 0 | converter, CI |
| codes seen at 300 MS/s, least of both ramps (stretch) | all 32 | | 32 (trim 15) | | converter at 300 MHz, CI |
| power of the analog macro while converting | 3.2 mW at tt with the logic | 1.80 mW | 1.28 mW | 2.47 mW | converter, CI |
| power of the routed logic while converting | | 1.34 mW | | | flow, CI, routed netlist with parasitics |
| total power while converting (goal) | 3.2 mW | 3.14 mW | | | CI |
| fast span from the plain histogram | 128 samples within 10 % | 122.7 (trim 7) | 130.1 (trim 9) | 132.3 (trim 4) | converter, CI |
| shift flatness at the held node, fast pair | 0.05 LSB | 0.0546 LSB | 0.0613 LSB | 0.0474 LSB | converter, CI |
| shift at the held node, fast pair | about 2 LSB | 1.82 LSB | 1.84 LSB | 1.79 LSB | converter, CI |
| model against transistors, samples differing on a 128-sample ramp | 4 | 9 | 17 | 21 | converter, CI, model |
| the same, all 31 trips swept through the whole converter | 4 | 1 | | | converter, sim, model |
| largest code difference, model against transistors | 1 | 1 | 1 | 1 | converter, CI, model |
| shift flatness at the held node, slow pair | 0.05 LSB | 0.0295 LSB | 0.0680 LSB | 0.0293 LSB | model bench at reltol 1e-4, CI |
| shift at the held node, slow pair | about 2 LSB | 1.86 LSB | 1.87 LSB | 1.81 LSB | model bench, CI |
| slow span at the held node | 512 samples within 10 % | 511.4 (trim 5) | 496.6 (trim 8) | 499.6 (trim 3) | model bench, CI |
| trip points solved from sixteen slow pairs, rms | 0.1 LSB | 0.046 LSB | 0.101 LSB | 0.025 LSB | model bench, CI, model |
| the same, worst trip point | 0.25 LSB | 0.084 LSB | 0.167 LSB | 0.046 LSB | model bench, CI, model |
| solved alpha against the held-node shift | 0.05 LSB | 0.0008 LSB | 0.0035 LSB | 0.0006 LSB | model bench, CI, model |
| plain histogram read as a straight ramp, worst error | at least 0.5 LSB | 0.77 LSB | 0.61 LSB | 0.67 LSB | model bench, CI, model |
| yield free of missing codes, 1000 samples, offset sigma 4 mV | | 0.848 | 0.879 | 0.845 | model bench, CI, model |
| comparator noise at the input, estimate from .noise | | 0.67 mV | 0.50 mV | 0.93 mV | model bench, CI |
| logic bench failures, unknown outputs after reset | 0, 0 | 0, 0 | | | logic, CI, Icarus |
| route violations; setup and hold slack at the slow and fast corners, 5 % derate | 0; 0; 0 | 0; 0.413 ns; 0.105 ns | | | flow, CI |
| fast span, ramp with the held node's load | 128 samples within 10 % | 123 (trim 7) | 132 (trim 9) | 133 (trim 4) | make crossings |
| slow span, ramp with the held node's load | 512 samples within 10 % | 517 (trim 5) | 499 (trim 8) | 505 (trim 3) | make crossings |
| sampler on-resistance, switch and mux, worst over 0.52 to 1.00 V | 1 kOhm (plan) | 307 Ohm | 865 Ohm | 262 Ohm | make sampler-deck and the same deck at tt and ff, before the corners work; 876 Ohm at worst over the four crossings (reference page "Crossings") |

The held node's capacitance used to rise from 0.73 to 2.0 pF over the span, which moved alpha by 10 % and made the shift flatness 0.16 LSB. The first stage now keeps its input devices saturated, and the ramp capacitor is 20 pF (failure note "Held node: capacitance that rises with voltage"), which brought the slow pair's flatness within 0.05 LSB at tt and ff. At ss the slow pair is still 0.068 LSB and the fast pair 0.061 LSB: the ramp node alone gives 0.025 LSB there, and the rest is the sampler's pedestal, which bends at mid-span where the PMOS half of the switch turns on (failure note "Shift flatness at ss: the sampler's pedestal bends where the PMOS switch turns on"). The same bend bows the trip points that the model solves at ss to 0.101 LSB rms. The fast pair at tt moved from 0.0496 to 0.0546 LSB when the logic's pipeline grew by one stage, by where its samples fall at the top of the span. The step row is missed at every corner (failure note "Full-scale step: comparator 1 keeps the last sample"). The crossings are in the reference page "Crossings", where the offset misses 4 mV at three of the four.

The real-number model (model/) plays the simulated plain and shifted held-node curves through the sampler, the ladder and the comparators into the unchanged rimtrip_logic in Icarus. Its trip points come from a sweep that bisects each comparator's input to 0.05 mV at the held node at the rising edge of phc (python/rimtrip/trip_sweep.py), run on sampler copies that carry the whole held load of first stages. The converter bench moves each group of copies by a sweep of its first trip through the whole converter; in CI those reference trials followed one 60 mV lower, which the comparator remembers, so the model missed the transistors in 9 to 21 samples, where all 31 trips swept through the whole converter gave 1 at tt (failure note "Trip sweep: a sampler copy misses the other comparators' kick"). The logic bench and the reset test run in Icarus, and the flow bench (flow/run.py) places and routes rimtrip_logic with the kit's stock OpenROAD flow (doc/logic.md).

The model bench runs at reltol 1e-4 with gear integration, because at 1e-3 its slow pair stops with "Timestep too small" (failure note "Model bench: time step too small at reltol 1e-3"); on the design before the held-node change, 1e-4 gave the same slow-pair flatness at tt as 1e-5 (0.1631 LSB both, `make reltol-case`).

The unit tests (215 passed and 3 listed misses in CI) include the logic's testbench in Icarus, the gating testbench, Yosys synthesis, the model's and the flow script's readers, the solver's tests with three listed misses (tests/test_solver.py), and tests of the decks' own measurements (tests/test_deck_measures.py). The planted faults (alpha sign and doubled step in the solver, a pump of thick-oxide devices, an inverted ramp_step caught through the model by tests/test_ramp_model.py, and a window that closes one sample of code 0 early, caught by the logic bench) were all caught in CI; the slice's layout fault (a missing via in the ladder, caught by LVS) was caught in the CI run of 435c00e.

CPU time of each bench (this machine, one ngspice thread a run, CI): offset about 4.5 CPU minutes for 30 samples (ss), decision about 0.3 minutes, heldcap 0.6, step 1.1 to 1.4, startup 2.1 to 2.4, a ramp trim trial 2 to 6 s (these from the CI run of c9d45d8, on the same circuit). The converter's two ramps took 12.8 and 13.6 CPU minutes at tt, 22.8 and 24.3 at ss (reltol 2e-4), 15.0 and 15.9 at ff, and 21.0 and 22.4 at ss and 300 MS/s; its eight copy sweeps 1.3 to 1.9 minutes each at tt and ff and 2.2 to 3.2 at ss, and its sweep through the whole converter 13.1, 22.6 and 13.5 minutes at tt, ss and ff. The model bench's ramps took 19.7 and 20.8 at tt, 17.8 and 19.2 at ss and 20.6 and 22.3 at ff, and its copy sweeps 1.1 to 3.1 minutes each. The flow bench took 23 minutes of wall time and 19 CPU minutes, the logic bench about 8 CPU seconds, and the five faults 346 s.

## Blocks

| Cell | File | Contents |
|---|---|---|
| rimtrip_sampler | netlist/rimtrip_sampler.spice | static mux (thick-oxide NMOS at the boosted level beside a thin-oxide PMOS), a thick-oxide NMOS sampling switch with a half-size dummy, a two-stage charge pump for the boosted level with a clamp, and the switch's gate drivers |
| rimtrip_ramp | netlist/rimtrip_ramp.spice | 20 pF cap_cmim, thick-oxide reset switch to vdd, 0.6 pF step capacitor whose bottom plate goes to refp for the shifted ramp, cascoded sink of unit legs with a 4-bit trim and a fast and a slow setting, and the sink bias that settles along an RC after release |
| rimtrip_comparator | netlist/rimtrip_comparator.spice | two-stage static preamplifier with a PMOS switch across each stage's outputs while eq is high, NMOS-input StrongARM and NAND SR latch; the first stage is also the cell rimtrip_comparator_input |
| rimtrip_slice | netlist/rimtrip_slice.spice, layout/rimtrip_slice.py | four comparators, four rppd ladder units and their preamplifiers' bias generator, drawn by a gdstk script (reference page "Slice layout") |
| rimtrip_clocks | netlist/rimtrip_clocks.spice | non-overlapping comparator and track phases and the equalizing phase eq from clk, in kit standard cells |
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
