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

The slice of four comparators with its ladder segment is drawn and extracted. signoff/rimtrip_slice.toml judges the drawn slice (DRC, LVS, the offset and decision rows on the extracted netlist), while signoff/rimtrip.toml simulates every block as a schematic, whose slice carries the drawn slice's extracted clk and eq wiring and estimated wire loads elsewhere, because the whole converter on the extracted slices did not run through its benches (signoff/pending, slice_extracted_in_models). The sign-off corners are tt (1.20 V, 27 C), ss (1.08 V, -40 C, slow passives) and ff (1.32 V, 85 C, fast passives).

The runs named below are: "CI" and "slice run", the whole CI run on a clean clone of 0e136f8 here (2026-12-25, 121 minutes), `signoff run signoff/rimtrip.toml` and `signoff run signoff/rimtrip_slice.toml` in it, which ended SIGNOFF OPEN with only pending rows open and SIGNOFF PASS; "CI 48e0429", the whole CI run on a clean clone of 48e0429 (2026-12-24), on the design before the second preamplifier stage's equalizing switch was removed; "CI 84f195e", the whole CI run on a clean clone of 84f195e (2026-12-24), stopped by hand before its planted faults because its trips at ss were wrong (failure note "Trip sweep: the first trial before the sampler's pump had started"); "sim", `signoff sim` runs of the design as built (2026-12-25); "sim 2026-12-24", those of the design before the second preamplifier stage's equalizing switch was removed; and "CI 42cbc7e", the whole CI run on a clean clone of 42cbc7e (2026-12-23), which ended SIGNOFF OPEN with only pending rows open and its slice run SIGNOFF PASS, on the design before the clocks were sized for the drawn slices (phc after dlygate4sd3_1, eq on a buf_8, 4 fF of clk and eq wiring a slice in the schematic). Netlists are schematic unless named. The converter bench, the model bench's slow pair and every trip sweep run at reltol 1e-3 with cshunt 1e-17 and a largest step of 50 ps; a run that stops with "Timestep too small" is made again with the trapezoidal rule, then with other shunts, and last at half its tolerance (failure notes "CI over its time limit" and "Converter bench: time step too small after the clocks' change"). signoff/pending lists every row that is not met yet, with its figure and reason. The datasheet (doc/datasheet.md) gives the figures of the front end before eq and the NMOS-only sampler, from the CI run of 6092c99, except where it names a later run.

| Row | Limit | tt (1.20 V, 27 C) | ss (1.08 V, -40 C) | ff (1.32 V, 85 C) | Run, netlist |
|---|---|---|---|---|---|
| offset sigma in operation, lowest tap, 30 samples | 4 mV (3 mV stretch) | | 3.40 mV | | offset, slice run, extracted |
| offset sigma in operation, lowest tap, 30 samples | 4 mV (3 mV stretch) | | 3.11 mV | | offset, CI |
| offset sigma at ff devices and 1.08 V, 30 samples | 4 mV at ss and 1.08 V | | | 3.24 mV | offset, slice run with that crossing as a row, extracted, design before the StrongARM's larger tail and latch, earlier testbench of one cycle from the operating point |
| decision time at 10 mV, under the converter's phc and eq loads | 1.5 ns | 0.568 ns | 1.018 ns | 0.403 ns | decision, slice run, extracted |
| the same with ss devices at 1.08 V and 85 C | 1.5 ns | | 1.091 ns | | decision, slice run, extracted |
| wrong decisions of 20 at 10 mV, runs of one sign then alternating | 0 (project row) | 0 | 0 | 0 | decision, slice run, extracted; 0 with ss devices at 1.08 V and 85 C (slice run); 0 with ss devices at 1.32 V and -40 C and ff devices at 1.08 V and 85 C on the design before the second stage's switch was removed (sim 2026-12-24) |
| decision time at 10 mV | 1.5 ns | 0.371 ns | 0.671 ns | 0.255 ns | decision, CI |
| fastest decision at 200 mV | | 0.230 ns | 0.424 ns | 0.149 ns | decision, CI |
| phc after clk's rise at the pin | | 0.76 ns | 1.17 ns | 0.54 ns | decision, sim, extracted; 1.20 ns with ss devices at 1.08 V and 85 C |
| clk's fall at the pin after the last decision at 10 mV | | 1.18 ns | 0.32 ns | 1.56 ns | decision, sim, extracted; 0.22 ns with ss devices at 1.08 V and 85 C |
| held capacitance swing over 0.52 to 1.00 V | 1.5 % of the ramp node | 1.08 % | 0.76 % | 1.25 % | heldcap, CI |
| held minus the input at trk's fall after a full-scale step | 3.75 mV (project row) | 0.68 mV | 3.48 mV | 0.44 mV | step, CI |
| wrong decisions of comparator 1 after a full-scale step (in the whole converter the comparators nearest the new sample also keep the last sample's sign, so the code can be several LSB off) | 0 | 3 | 3 | 3 | step, CI |
| trip after a sample 60 mV lower minus after one 15 mV lower | 0.1 mV (project row) | 2.26 mV | 1.85 mV | 2.81 mV | history, CI |
| change of the pedestal's slope over 0.52 to 1.00 V | 10 mV/V (project row) | 1.92 mV/V | 9.89 mV/V | 6.57 mV/V | pedestal, CI |
| sampler supply current | | 510 uA | 364 uA | 675 uA | pedestal, CI |
| pump start-up from 0 V | 1000 ns | 73.8 ns | 134.4 ns | 53.4 ns | startup, CI at reltol 1e-4 |
| codes seen in the self-test, least of both ramps | all 32 | 32 | 32 | 32 | converter, CI |
| code reversals, both ramps | 0 | 0 | 0 | 0 | converter, CI |
| codes seen at 300 MS/s, plain ramp (stretch) | all 32 | | 32 (trim 15) | | converter at 300 MHz, CI |
| power of the analog macro while converting | 3.2 mW at tt with the logic | 2.78 mW | 1.96 mW | 3.84 mW | converter, CI, schematic whose slices carry the drawn clk and eq wiring but estimates for the rest of the drawn slices' wiring (more than 3.2 mW at tt with the drawn slices, see below) |
| power of the routed logic while converting | | 1.32 mW | | | flow, CI, routed netlist with parasitics |
| total power while converting (goal) | 3.2 mW | 4.11 mW | | | CI |
| fast span from the plain histogram | 128 samples within 10 % | 121.6 (trim 7) | 130.1 (trim 9) | 131.2 (trim 4) | converter, CI |
| shift flatness at the held node, fast pair | 0.05 LSB | 0.0406 LSB | 0.0222 LSB | 0.0360 LSB | converter, CI |
| shift at the held node, fast pair | about 2 LSB | 1.78 LSB | 1.79 LSB | 1.76 LSB | converter, CI |
| DNL and INL of the swept trip points, worst | | 0.04, 0.03 LSB | 0.05, 0.05 LSB | 0.06, 0.10 LSB | converter, CI, sweep |
| model against transistors, samples differing on a 128-sample ramp | 4 | 9 | 12 | 8 | converter, CI, model |
| largest code difference, model against transistors | 1 | 1 | 1 | 1 | converter, CI, model |
| shift flatness at the held node, slow pair | 0.05 LSB | 0.0193 LSB | 0.0259 LSB | 0.0316 LSB | model bench at reltol 1e-3, CI |
| shift at the held node, slow pair | about 2 LSB | 1.83 LSB | 1.84 LSB | 1.79 LSB | model bench, CI |
| slow span at the held node | 512 samples within 10 % | 520.5 (trim 5) | 504.4 (trim 8) | 507.6 (trim 3) | model bench, CI |
| trip points solved from sixteen slow pairs, rms | 0.1 LSB | 0.026 LSB | 0.037 LSB | 0.024 LSB | model bench, CI, model; sweeps at reltol 1e-3 |
| the same, worst trip point | 0.25 LSB | 0.051 LSB | 0.056 LSB | 0.046 LSB | model bench, CI, model |
| solved alpha against the held-node shift | 0.05 LSB | 0.0004 LSB | 0.0009 LSB | 0.0003 LSB | model bench, CI, model |
| plain histogram read as a straight ramp, worst error | at least 0.5 LSB | 0.80 LSB | 0.80 LSB | 0.68 LSB | model bench, CI, model |
| yield free of missing codes, 1000 samples, offset sigma 4 mV | | 0.873 | 0.866 | 0.872 | model bench, CI, model |
| comparator noise at the input, estimate from .noise | | 0.44 mV | 0.38 mV | 0.51 mV | model bench, CI |
| logic bench failures, unknown outputs after reset | 0, 0 | 0, 0 | | | logic, CI, Icarus |
| route violations; setup and hold slack at the slow and fast corners, 5 % derate | 0; 0; 0 | 0; 0.149 ns; 0.091 ns | | | flow, CI |

The sampler is a thick-oxide NMOS switch alone on a clamped tripler, whose gate is pulled down by a 72 um thick NMOS and pulled up without the level shifter, with a dummy whose driver finishes within about 0.5 ns of the switch opening; phc waits for trk through dlygate4sd2_1, and the first preamplifier stage's outputs are shorted while eq is high, while the second stage runs on so that it keeps its gain for a steady input (reference pages "Sampler and clocks", "Comparator and slice"). After a sample 10 mV from tap 1, held moves by at most 1.7 mV between phc's rise and the decision (decision testbench, extracted slice, 2026-12-25). phc and eq each come from a buf_16 and carry the drawn slices' clk and eq wiring, which run along the slice's foot; the decision testbench loads them as the converter does and counts wrong decisions at 10 mV either side of the balance point (project rows decision_errors and decision_errors_ss_hot). The step and trip-shift rows are still missed, because eq ends while held is still far from the new sample, the first stage keeps part of the last one, and the second stage, which runs on through eq so that the offset in operation stays within its limit, keeps more (failure note "Comparator offset in operation: eq leaves the preamplifier little gain at phc's rise"); ending eq when clk rises removed both on the schematic but left the drawn slice without a decision at 10 mV at tt and ff (failure note "Equalized preamplifier: full-scale step"). The StrongARM's tail and latch were enlarged for the drawn outputs' wire, so the extracted decision at ss fell from 1.24 to 0.88 ns, and the extracted offset at ss is 2.88 mV (2.39 mV before). The stronger gate drivers take the sampler's supply at tt from 425 to 507 uA and the analog macro from 2.30 to 2.58 mW (failure note "Sampler: the NMOS-only switch on a clamped tripler").

The analog macro's power in the table is the schematic's, whose slices carry estimated wiring. With all seven slices drawn and extracted the analog macro alone draws more than the 3.2 mW of the total power row while converting at tt: 3.23 mW, counting vdd, refp and refn, for a staircase of half an LSB a sample at 200 MS/s with refp and refn through 10 Ohm (cycles 20 to 40 of a 40-cycle run of a deck written once for this and not kept in the project, ngspice alone, reltol 1e-3, 2026-12-24, design before the second stage's equalizing switch was removed), against 2.80 mW in the same deck with the schematic slices, which carry the drawn clk and eq wiring but estimates for the rest. So no cut in the logic's power meets the row by itself (signoff/pending, total_power_mw).

The real-number model (model/) plays the simulated plain and shifted held-node curves through the sampler, the ladder and the comparators into the unchanged rimtrip_logic in Icarus. Its trip points come from a sweep that bisects each comparator's input to 0.05 mV at the held node at the rising edge of phc (python/rimtrip/trip_sweep.py), run on sampler copies that carry the whole held load of first stages. Each trial follows a sample a quarter LSB higher, as on the fast ramp. The converter bench moves each group of copies by the difference from a sweep of trips 1, 13 and 29 through the whole converter, interpolated in tap to the group's first trip; those trials follow one 60 mV lower; the comparator still remembers that sample (history row), and the model misses the transistors in 9, 12 and 8 samples at tt, ss and ff (CI). The logic bench and the reset test run in Icarus, and the flow bench (flow/run.py) places and routes rimtrip_logic with the kit's stock OpenROAD flow (doc/logic.md).

The model bench's slow pair runs at reltol 1e-3 with gear integration, cshunt 1e-17 and a largest time step of 50 ps, like the converter's ramps; against 1e-4 that moved held by up to 0.17 mV and the shift flatness by up to 0.003 LSB in the tolerance table (reference page "Ramp generator"), where 1e-3 had stopped at ss without the step limit. The model bench takes its trip points from the converter bench's copy sweep at the same corner when both run in one sign-off run, and sweeps the same copies itself otherwise. One copy sweep compared at 1e-4 lay 0.28 mV higher than at 1e-3, so part of the solved trip points' figure is the sweeps' own error (signoff/pending, sweep_tolerance).

The unit tests (259 passed and 3 listed misses in CI) include the logic's testbench in Icarus, the gating testbench, Yosys synthesis, the model's and the flow script's readers, the solver's tests with three listed misses (tests/test_solver.py), and tests of the decks' own measurements (tests/test_deck_measures.py, tests/test_sampler_deck.py, tests/test_history_deck.py). The planted faults (alpha sign and doubled step in the solver, a pump of thick-oxide devices, an inverted ramp_step caught through the model by tests/test_ramp_model.py, and a window that closes one sample of code 0 early, caught by the logic bench) were all caught in CI, and the slice's layout fault (a missing via in the ladder, caught by LVS) in the slice run.

CPU time of each bench (this machine, one ngspice thread a run): the decision testbench under the converter's loads took 314 CPU s on the extracted slice at tt, the step testbench 143 s and the history testbench 352 s at tt (copies of their `signoff sim` decks of 2026-12-24 run by ngspice alone beside other runs); the offset testbench, which reads the trip in operation, 42.2 CPU minutes for 30 samples on the schematic and 63.7 on the extracted slice at ss, beside other runs, and 100 CPU s for the extracted sample without mismatch run alone (`signoff sim`, 2026-12-25); heldcap about 0.6 minutes (CI run of c9d45d8, not timed again); startup 4.2 minutes at ss at the deck's reltol of 1e-4 (a single run of the deck, 2026-12-22). The same circuits now take about twice the CPU time they took on 2026-12-22 and 23 (failure note "CI over its time limit"): the whole converter at tt runs at 10.5 to 11.5 CPU s a cycle against 5.3 in the CI of 42cbc7e, where the converter's two ramps took 21.6 and 23.0 CPU minutes at tt, 21.1 and 22.8 at ss and 27.1 and 28.3 at ff, the plain ramp at ss and 300 MS/s 15.9, its sweep through the whole converter 17.2 to 20.9 and its copy sweeps 1.9 to 3.0 minutes each, and the model bench's ramps 22.4 to 30.2 minutes and its copy sweeps 1.8 to 2.8. The flow took 1102 CPU s there. The whole CI run of 42cbc7e took 92.6 minutes of wall time here with `make signoff` running the configurations side by side (the rimtrip configuration's spec check 4789 s, its planted faults 718 s), against the 75 minutes aimed at.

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
