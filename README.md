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

Every figure below is from the schematic (no block is drawn yet) and names the run that made it. The sign-off corners are tt (1.20 V, 27 C), ss (1.08 V, -40 C, slow passives) and ff (1.32 V, 85 C, fast passives). signoff/pending lists every row that is not met yet, with its figure and reason.

| Row | Limit | tt (1.20 V, 27 C) | ss (1.08 V, -40 C) | ff (1.32 V, 85 C) | Run |
|---|---|---|---|---|---|
| offset sigma, lowest tap | 4 mV (3 mV stretch) | | 2.89 mV, 30 samples | | offset bench, signoff run, schematic |
| decision time at 10 mV | 1.5 ns | 0.413 ns | 0.671 ns | 0.311 ns | decision bench, signoff sim, schematic |
| fastest decision at 200 mV | | 0.265 ns | 0.434 ns | 0.194 ns | decision bench, schematic |
| comparator energy a decision | | 155 fJ | 99 fJ | 231 fJ | decision bench, schematic, with the preamplifier's static current |
| codes seen in the self-test, least of both ramps | all 32 | 32 | 32 | 32 | converter bench, signoff run, schematic |
| code reversals, both ramps | 0 | 0 | 0 | 0 | converter bench, signoff run, schematic |
| power of the analog macro while converting | 3.2 mW at tt | 1.50 mW | 1.07 mW | 2.06 mW | converter bench, signoff run, schematic |
| fast span from the plain histogram | 128 samples within 10 % | 129.1 (trim 6) | 126.9 (trim 9) | 124.8 (trim 4) | converter bench, signoff run, schematic |
| shift flatness at the held node, fast pair | 0.05 LSB | 0.156 LSB | 0.077 LSB | 0.182 LSB | converter bench, signoff run, schematic |
| shift at the held node, fast pair | about 2 LSB | 1.69 LSB | 1.75 LSB | 1.61 LSB | converter bench, signoff run, schematic |
| shift flatness at the held node, slow pair | 0.05 LSB | 0.1631 LSB | 0.0701 LSB | 0.1686 LSB | model bench at reltol 1e-4, signoff run, schematic |
| shift at the held node, slow pair | about 2 LSB | 1.70 LSB | 1.76 LSB | 1.57 LSB | model bench at reltol 1e-4, signoff run, schematic |
| slow span at the held node | 512 samples within 10 % | 514.4 (trim 7) | 509.2 (trim 11) | 496.0 (trim 4) | model bench at reltol 1e-4, signoff run, schematic |
| shifted ramp alone from power-up against the same ramp after a plain one | 0.005 LSB (plan) | 0.0141 LSB | | | make history-case, reltol 1e-4, schematic |
| fast span, ramp with the held node's load | 128 samples within 10 % | 127 (trim 6) | 126 (trim 9) | 123 (trim 4) | make crossings, schematic |
| slow span, ramp with the held node's load | 512 samples within 10 % | 513 (trim 7) | 506 (trim 11) | 494 (trim 4) | make crossings, schematic |
| sampler on-resistance, switch and mux, worst over 0.52 to 1.00 V | 1 kOhm (plan) | 307 Ohm | 865 Ohm | 262 Ohm | make sampler-deck and the same deck at tt and ff, schematic |

"signoff run" is the whole sign-off run of signoff/rimtrip.toml in CI on a clean clone on this machine (2026-12-21). The whole converter shows every code with no reversal at all three corners, so the self-test works end to end on transistors. Its shift is not flat enough yet: the held node's capacitance changes with voltage, which moves alpha across the span, and that is the next piece of design work. The model bench runs at reltol 1e-4 with gear integration, because at 1e-3 its slow pair stops with "Timestep too small" (failure note "Model bench: time step too small at reltol 1e-3"), and 1e-4 gave the same slow-pair flatness at tt as 1e-5 (0.1631 LSB both, `make reltol-case`). The stretch row at 300 MS/s at ss was not measured, because its run stopped with "Timestep too small" at reltol 1e-3.

The logic's unit testbench passes 678 checks in Icarus, and Yosys maps it to 5993 cells (1099 flip-flops). The solver's tests pass, with one listed miss (tests/test_solver.py). signoff/pending holds every open row.

CPU time of each bench (this machine, one ngspice thread a run): offset 0.28 CPU minutes a sample (ss), decision 0.37 minutes (tt), a ramp trim trial 2 s (fast) to 6 s (slow), the sampler deck 2 minutes (ss). In the two whole CI runs of 2026-12-21 on clean clones (commits 3cb23e6 and e56c17f, the same figures in both) the converter's two processes took 31.6 and 33.3, then 26.5 and 27.7 CPU minutes at tt, 30.3 and 32.7, then 25.8 and 27.4 at ss, and 34.1 and 35.4, then 28.2 and 29.6 at ff; the model bench's took 54.2 and 56.5, then 38.7 and 41.2 at tt, 47.6 and 50.7, then 35.4 and 37.2 at ss, and 56.8 and 60.2, then 41.6 and 45.2 at ff. The converter's runs share the cores with the others and run at a lower priority. The signoff run took 78 and 61 minutes and the whole CI 80 and 63 minutes on 8 cores, most of it the model bench.

## Blocks

| Cell | File | Contents |
|---|---|---|
| rimtrip_sampler | netlist/rimtrip_sampler.spice | static mux (thick-oxide NMOS at a boosted level beside a thin-oxide PMOS), sampling switch of the same kind with dummies, a charge pump for the boosted level and its level shifters |
| rimtrip_ramp | netlist/rimtrip_ramp.spice | 10 pF cap_cmim, thick-oxide reset switch to vdd, 0.3 pF step capacitor whose bottom plate goes to refp for the shifted ramp, cascoded sink of unit legs with a 4-bit trim and a fast and a slow setting, and the sink bias that settles along an RC after release |
| rimtrip_comparator | netlist/rimtrip_comparator.spice | two-stage static preamplifier, NMOS-input StrongARM and NAND SR latch; the first stage is also the cell rimtrip_comparator_input |
| rimtrip_slice | netlist/rimtrip_slice.spice | four comparators, four rppd ladder units and their preamplifiers' bias generator |
| rimtrip_clocks | netlist/rimtrip_clocks.spice | non-overlapping comparator and track phases from clk, in kit standard cells |
| rimtrip_adc | netlist/rimtrip_adc.spice | the level above: sampler, ramp, clocks, seven slices and the top segment |
| rimtrip_logic | rtl/ | bubble-tolerant encoder and the self-test sequencer, see doc/logic.md |

The solver is `rimtrip.solver.solve(unshifted, shifted, ramps=1, window=None, order=None)` in python/rimtrip/solver.py. It takes two lists of bin counts summed over ramps (any power of two of bins) and returns `trip_lsb` (endpoint-corrected trip points) and `alpha_lsb`. It refuses unequal ramp counts, an end bin with fewer than 2 samples a ramp, a shifted crossing that is not later than the plain one, a bin above ramps times the window, and a fit residual above its bound.

## Using it

The self-test of the whole converter on transistors at tt, with the logic in cosimulation, prints the codes of both ramps, the two histograms read back through hist_addr, and the solved trip points and alpha:

    make selftest

The plain and the shifted ramp run as two ngspice processes at once, each from power-up with the logic in the one-ramp mode of its kind, so the run takes about half an hour on two cores.

The unit tests, then `signoff run` on every configuration in signoff/, then the list of open items:

    make test

Both commands install the Python packages they need (requirements.txt). The machine must have ngspice with d_cosim, Icarus Verilog, Yosys, the IHP SG13G2 kit under $PDK_ROOT, and the sign-off command `signoff`, which the project needs and does not contain. Its last line is the verdict, and only SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything that failed is on signoff/pending.

Other targets: `make tables` (gm/ID, threshold, switch and delay tables in doc/tables), `make crossings` (ramp head, span, tail and leakage at the corners and crossings), `make sampler-deck` (on-resistance, pedestal and boosted level at ss and -40 C), `make reltol-case` (the model bench's slow pair at three tolerances, six processes, about an hour and a half), `make history-case` (a shifted ramp alone against the same ramp after a plain one).

## Repository

| Folder | Contents |
|---|---|
| netlist/ | the SPICE subcircuits |
| rtl/ | rimtrip_logic, its submodules and the cosimulation wrapper |
| python/rimtrip/ | the solver, the command benches and their shared code, the table generator |
| benches/ | ngspice decks |
| tests/ | unit tests; tests/faults holds the planted bugs |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| doc/ | reference pages, the design review table, design failure notes and tables |
