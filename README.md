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
| offset sigma, lowest tap | 4 mV (3 mV stretch) | | 2.89 mV, 30 samples | | offset bench, signoff sim, schematic |
| decision time at 10 mV | 1.5 ns | 0.413 ns | 0.671 ns | 0.311 ns | decision bench, signoff sim, schematic |
| fastest decision at 200 mV | | 0.265 ns | 0.434 ns | 0.194 ns | decision bench, schematic |
| comparator energy a decision | | 155 fJ | 99 fJ | 231 fJ | decision bench, schematic, with the preamplifier's static current |
| all 32 codes, monotonic, power, converter flatness | see the specification | not measured | not measured | not measured | converter bench: does not finish within its 45-minute limit (doc/failures/converter_cpu.md) |
| shift flatness, model bench | 0.05 LSB | not measured | not measured | not measured | model bench: does not finish within its 45-minute limit |
| shift flatness of the ramp alone | | 0.014 LSB | | | ramp-only slow pair, python3 -m rimtrip.bootstrap_case, schematic |
| fast span, ramp alone | 128 samples within 10 % | 126 (trim 6) | 129 (trim 9) | 133 (trim 3) | make crossings, schematic |
| slow span, ramp alone | 512 samples within 10 % | 507 (trim 7) | 519 (trim 11) | 527 (trim 3) | make crossings, schematic |
| sampler on-resistance, switch and mux, worst over 0.52 to 1.00 V | 1 kOhm (plan) | 307 Ohm | 865 Ohm | 262 Ohm | make sampler-deck and the same deck at tt and ff, schematic |

The logic's unit testbench passes 291 checks in Icarus, and Yosys maps it to 5916 cells (1098 flip-flops). The solver's tests pass, with one listed miss (tests/test_solver.py). The converter and model benches are the main open items: the whole converter costs far more CPU time a cycle than the plan assumed, mostly in its 31 comparators (doc/failures/converter_cpu.md), so neither the codes of the whole converter nor the flatness at the held node have been measured yet. signoff/pending holds every open row.

CPU time of each bench at one corner (this machine, one ngspice thread): offset 0.28 CPU minutes a sample (ss), decision 0.37 minutes (tt), converter more than 60 minutes (tt, stopped unfinished), model more than 60 minutes (tt, stopped unfinished), the sampler deck 2 minutes (ss), a ramp trim trial 0.1 to 0.5 minutes.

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

This run has not yet finished within an hour on this machine (doc/failures/converter_cpu.md), so it must be given more time than the sign-off configuration's 45-minute limit; `signoff sim` takes the limit from that configuration.

The unit tests, then `signoff run` on every configuration in signoff/, then the list of open items:

    make test

Both commands install the Python packages they need (requirements.txt). The machine must have ngspice with d_cosim, Icarus Verilog, Yosys, the IHP SG13G2 kit under $PDK_ROOT, and the sign-off command `signoff`, which the project needs and does not contain. Its last line is the verdict, and only SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything that failed is on signoff/pending.

Other targets: `make tables` (gm/ID, threshold, switch and delay tables in doc/tables), `make crossings` (ramp head, span, tail and leakage at the corners and crossings), `make sampler-deck` (on-resistance, pedestal and boosted level at ss and -40 C).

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
