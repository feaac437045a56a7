# rimtrip_logic

rimtrip_logic is the digital part of the rimtrip ADC macro. It converts the 31 comparator outputs to a 5-bit code on every clock and, in self-test, drives the on-chip ramp and builds two 32-bin code histograms, one of plain ramps and one of ramps shifted up by about 2 LSB. The trip points are solved from the two histograms off chip. The logic runs on the 200 MHz sample clock and is written in synthesisable SystemVerilog (rtl/rimtrip_logic.sv with its encoder, sequencer and histogram modules).

## Ports

| Port | Direction | Width | Function |
|---|---|---|---|
| clk | in | 1 | 200 MHz sample clock, shared with the analog macro |
| rst_n | in | 1 | asynchronous reset, active low |
| d | in | 31 | comparator outputs, d[k-1] high when the held input is above tap k |
| start | in | 1 | starts a self-test when sampled high in idle |
| fast | in | 1 | 128-sample ramps when high, 512-sample ramps when low |
| single | in | 1 | one ramp pair when high, sixteen when low |
| ramps | in | 2 | ramps run in each pair, both for 0 and 3, plain only for 1, shifted only for 2 |
| trim | in | 4 | ramp current trim |
| hist_addr | in | 6 | histogram read address, bit 5 selects the shifted histogram and bits 4 to 0 the bin |
| code | out | 5 | converted code, registered |
| busy | out | 1 | self-test running |
| pairs | out | 5 | ramp pairs completed in the current or last self-test, or ramps in a one-ramp mode |
| truncated | out | 1 | a window of the current or last self-test ended at its time-out |
| hist_data | out | 16 | count of the addressed bin, valid while busy is low |
| sel_ramp | out | 1 | ramp selected as the ADC input, high exactly while busy is high |
| ramp_on | out | 1 | ramp sink current on |
| ramp_reset | out | 1 | ramp capacitor held at vdd |
| ramp_step | out | 1 | ramp shifted up by about 2 LSB |
| ramp_fast | out | 1 | fast as latched at the last start |
| ramp_trim | out | 4 | trim as latched at the last start |

ramp_fast and ramp_trim do not follow the inputs in idle. They keep the values latched at the last start, and are zero after reset. Every output except hist_data is a register. hist_data is a combinational read of the addressed bin, and is timed to be valid two clock cycles after hist_addr changes.

After reset the logic is idle with the ramp parked (ramp_reset high, ramp_on and ramp_step low), busy, sel_ramp, truncated, pairs and every bin at zero. No output is unknown once rst_n has been asserted.

rst_n is asserted asynchronously and must be released synchronously to clk, within the budget of the control inputs (section "Constraints"). The falling-edge registers of d take their reset from a register on the rising edge, so they leave reset at the first rising edge after rst_n rises and their release has half a period like any other path into them. Every other register leaves reset as rst_n rises.

## Conversion

The comparators evaluate while phc is high and reset while it is low, and their SR latches hold each decision through the low phase. phc rises up to 1.21 ns after the rising edge of clk at the macro, and a decision may take 1.5 ns after phc, so d is captured on the falling edge of clk, through this block's clock tree, which leaves most of a period of hold margin. All other registers are clocked on the rising edge.

The encoder counts the ones in the captured word. A single bubble below the transition or a single sparkle above it therefore moves the code by exactly one, and no pattern can give a code far from the number of comparators that tripped. The count is split over two rising edges, because the count of 31 bits does not fit the half period after the capture at the slow corner. The first edge registers the counts of four groups (d[7:0], d[15:8], d[23:16] and d[30:24], 15 registers), and the second registers their sum into code.

## Latency

A sample is named by the rising edge at which the track-and-hold takes it.

| Edge | Event |
|---|---|
| k | sample taken, comparators evaluate |
| k + 1/2 (falling) | decision captured |
| k + 1 | group counts of the sample registered |
| k + 2 | code of the sample on the code output |
| k + 3 | histogram bin of the sample counted |

The window of each ramp is decided on the sample edges, and its flags are delayed by three cycles to meet the codes, so the latency is the same for every sample of both ramps and does not bias the trip points.

## Self-test

A self-test starts when start is high at a rising edge in idle. That edge latches fast, single, ramps and trim, clears both histograms, pairs and truncated, and raises busy and sel_ramp. start is ignored while busy is high, so it neither restarts nor clears a running self-test. If start is still high at the first edge after the self-test ends, a new self-test begins and clears the histograms.

With ramps at 0 or 3 the self-test runs ramp pairs, each a plain ramp followed by a shifted ramp. Every ramp goes through the following phases. Cycle counts are given from the release edge R of that ramp.

| Phase | Edges | ramp_reset | ramp_on | ramp_step |
|---|---|---|---|---|
| Reset | 32 cycles up to R | 1 | 0 | 0 |
| Release | from R | 0 | 1 | 0 |
| Step, shifted ramp only | from R + 2 | 0 | 1 | 1 |
| End | from E | 1 | 0 | 0 |

The reset phase of the first ramp begins at the start edge, so the first release is 32 cycles after start. Each later reset phase begins at the end edge E of the ramp before.

The window of a ramp opens with the sample taken at R + 8 and every sample in the window adds one to its bin in the histogram of that ramp. The window closes after the first of two events:

- the eighth consecutive sample of code 0 in the window, which is still counted
- the sample taken at R + T - 1, where T is 384 cycles for fast ramps and 1536 cycles for slow ramps

A window is therefore at most T - 8 samples long (376 fast, 1528 slow). A window that ends at its time-out without eight samples of code 0 sets truncated, which stays high until the next start. The ramp ends at edge E = L + 3, where L is the edge of the last sample in the window. E is also the edge that counts that sample. A ramp that runs to its time-out therefore stays released for T + 2 cycles.

After each shifted ramp pairs is incremented. The self-test ends at the end edge of the last shifted ramp, after one pair when single was high at start and after sixteen pairs otherwise. At that edge busy and sel_ramp fall and the ramp is left parked with ramp_reset high and ramp_on low. The histograms keep only complete pairs, because a reset during a self-test clears everything.

### One-ramp modes

With ramps at 1 or 2 every pair is a single ramp of one kind.

| ramps | Ramps run |
|---|---|
| 0 | plain, then shifted |
| 1 | plain only |
| 2 | shifted only |
| 3 | plain, then shifted, as for 0 |

The self-test then runs one ramp when single is high and sixteen when it is low, and pairs counts the completed ramps. Only the histogram of the selected kind counts, and the other one stays at zero after the clear at start. Each ramp goes through the same phases and timing as the same ramp inside a pair, counted from its own release edge. A shifted ramp therefore raises ramp_step at R + 2 even when it is the first ramp after start. The self-test ends at the end edge of the last ramp.

The plain-only mode is a quick missing-code check. A single ramp takes a few hundred cycles, and a bin that stays at zero marks a code that no sample of the ramp produced.

Because a ramp run alone gives the same outputs relative to its release edge as inside a pair, a testbench can simulate the plain and the shifted ramp of a pair as two separate runs from power-up, with ramps at 1 and at 2. Note that only the logic is identical. In such a run the analog shifted ramp starts from a long park instead of from the end of a plain ramp, which is the case covered by the failure record "Ramp: the first ramp after a long park differs from the later ones".

## Histograms

The two histograms hold 32 bins of 16 bits each and are read through hist_addr and hist_data.

| hist_addr | Bin |
|---|---|
| 0 to 31 | plain histogram, code 0 to 31 |
| 32 to 63 | shifted histogram, code 0 to 31 |

A bin saturates at 65535. A self-test adds at most 16 times 1528 counts (24448) to a bin, so saturation guards against a fault and never occurs in normal operation.

Because the window opens at a fixed sample, the crossing time of tap k in samples after release is 8 plus the counts of bins k to 31 of a ramp, for k from 1 to 31. Bin 0 is the only bin that depends on where the window closes.

Each bin has its own saturating incrementer. A shared incrementer behind the 64-way read of the addressed bin did not meet setup at the slow corner in the flow, and the per-bin form keeps the read multiplexer out of the counting path.

## Clock gating

The 1024 count registers take their clock through the kit's integrated clock-gating cell sg13g2_lgcp_1, which is enabled by the sequencer's clear or count signal. They therefore see a clock edge only at the start edge that clears the histograms and at the edges that count a window sample, and draw no clock power while the macro converts or idles. The cell latches its enable while clk is low, so the gated clock has no glitch. rst_n reaches the registers directly and clears them with the clock gated.

The 41 sequencer registers take their clock through a second sg13g2_lgcp_1, enabled by busy or start. start opens it for the edge at which it is seen in idle, and busy keeps it open up to and including the end edge of the last ramp. No sequencer register changes in idle, so while the macro converts only the 52 encoder registers and the ungated part of the clock tree are clocked. rst_n clears the sequencer with its clock gated too.

Icarus needs the kit's cell models for the gating cells (sg13g2_stdcell.v and sg13g2_udp.v in $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog). logic_sources() in python/rimtrip/cosim.py returns every file of rimtrip_logic with these models last, and raises when PDK_ROOT is not set or the models are missing. compile_wrapper() and the unit tests take their file lists from it. Yosys reads the cell from the kit's typical Liberty as a black box.

## Cosimulation

rtl/rimtrip_cosim.sv wraps rimtrip_logic for the ngspice d_cosim model running Icarus Verilog (simulation="ivlng"). The instance takes one input list and one output list with the bit order given below, and the wrapper timescale is 1 ns with 1 ps precision. The Icarus shim of d_cosim carries at most 32 bits a port, so the wrapper splits the input list over the ports control (bits 0 to 16) and comparators (bits 17 to 47), and the output list over status (bits 0 to 20) and histogram (bits 21 to 36). d_cosim joins the ports in this order. python/rimtrip/cosim.py holds the same order as constants for bench generators and builds the .vvp file with compile_wrapper(). The .vvp path is passed in sim_args and is resolved from the working folder of ngspice.

Input list:

| Bit | Signal |
|---|---|
| 0 | clk |
| 1 | rst_n |
| 2 | start |
| 3 | fast |
| 4 | single |
| 5 to 8 | trim[0] to trim[3] |
| 9 to 14 | hist_addr[0] to hist_addr[5] |
| 15 to 16 | ramps[0] to ramps[1] |
| 17 to 47 | d[0] to d[30] |

Output list:

| Bit | Signal |
|---|---|
| 0 | ramp_reset |
| 1 | ramp_on |
| 2 | ramp_step |
| 3 | ramp_fast |
| 4 | sel_ramp |
| 5 | busy |
| 6 | truncated |
| 7 to 10 | ramp_trim[0] to ramp_trim[3] |
| 11 to 15 | code[0] to code[4] |
| 16 to 20 | pairs[0] to pairs[4] |
| 21 to 36 | hist_data[0] to hist_data[15] |

The shim sets every input to 0 when the simulation starts, so the logic is held in reset until rst_n rises. An adc_bridge that drives clk must have in_low equal to in_high. A bridge gives an unknown level while its input lies between the two, and Verilog takes both the 0 to x and the x to 1 transition as a rising edge, so a clock through such a bridge can count one cycle twice.

## Implementation

flow/run.py takes rimtrip_logic through the kit's stock OpenROAD-flow-scripts flow for the ihp-sg13g2 platform, with the design settings in flow/config.mk and the constraints in flow/constraint.sdc, on two cores in build/flow, which it empties first. It then times the routed netlist in OpenSTA with the parasitics that the flow extracted, and estimates its power from a gate-level simulation. It is the command bench flow of signoff/rimtrip.toml (`python3 flow/run.py` from the project's root) and prints the figures below. A failed step, a missing report or a line that it cannot read ends it with a non-zero exit.

| Figure | Meaning |
|---|---|
| route_violations | violations left after detailed routing, as the router's last count, which must equal the entries of its DRC report, plus the nets that break the antenna rule in the router's final check |
| setup_slack_ns, hold_slack_ns | worst slack over the slow (1.08 V, 125 C) and the fast (1.32 V, -40 C) Liberty, each timed in its own OpenSTA session (flow/timing.tcl) |
| power_mw | power at the typical Liberty (1.20 V, 25 C) while converting at 200 MHz, from OpenSTA (flow/power.tcl) with the activity of a simulation of the routed netlist |

The kit has one set of OpenRCX rules, so both corners are timed with the same extracted parasitics.

### Flow settings

| Setting | Value | Reason |
|---|---|---|
| SYNTH_HDL_FRONTEND | slang | SystemVerilog sources |
| CORNERS | slow fast | timing repaired at both corners together |
| SETUP_SLACK_MARGIN, HOLD_SLACK_MARGIN | 0.05 ns, 0.10 ns | the hold margin covers the move of the reference register of the port budgets between repair and final timing |
| CORE_UTILIZATION, PLACE_DENSITY | 35 %, 0.50 | the read multiplexer of the histograms is dense in wires |
| CTS_CLUSTER_SIZE, CTS_BUF_DISTANCE | 8, 100 um | the Liberty fanout limit of 8 binds the clock tree too |
| CTS_BUF_LIST | sg13g2_buf_2, sg13g2_buf_4 | the tree builder takes sg13g2_buf_16 by default, which gave 2.50 mW while converting in a run that differed only in that and in a hold margin of 0.05 ns |
| SKIP_CTS_REPAIR_TIMING, POST_CTS_TCL | 1, flow/post_cts.tcl | timing is repaired after the tree with the SDC read again, so that the port budgets count from the built tree |
| MAKE_TRACKS | pitch 0.48 um in x and 0.42 um in y on Metal1 to Metal5 | the platform's tracks miss the cells' grid |
| FASTROUTE_TCL | layer adjustment 0.3 on Metal2 to Metal5 | shorter detailed routing |
| FILL_CELLS | sg13g2_fill_1, sg13g2_fill_2 | no decap cells |

Fill is placed by the flow's own step after routing. Fill placed ahead of detailed routing left no room for the diodes that the router's antenna repair inserts, and the flow stopped with DPL-0036.

### Constraints

clk has a period of 5 ns and an uncertainty of 0.10 ns for setup and 0.05 ns for hold, and is propagated once the tree is built. Every cell and net delay is derated by 0.95 early and 1.05 late. Inputs are driven by sg13g2_buf_4 and every output carries 10 fF.

| Ports | Counted from | Min (ns) | Max (ns) | Reason |
|---|---|---|---|---|
| d | rising edge at the clk port | 0.69 | 2.71 | The comparators are clocked by phc ahead of this block's tree. The maximum is phc's delay after clk at ss, 1.08 V and 85 C (1.21 ns, extracted slice, `signoff sim`, 2026-12-24) plus the specification's decision limit of 1.5 ns. The minimum is the earliest decision seen, at 200 mV at ff on the schematic: phc 0.55 ns and decision 0.15 ns (CI run of f7a2f24). Both come from the decision testbench under the converter's phc and eq loads. |
| rst_n, start, fast, single, ramps, trim, hist_addr | rising edge at the registers' mean clock arrival | 0 | 1.5 | static or slow control from SoC registers on the same clock, with 30 % of the cycle and no hold credit |
| every output | rising edge at the registers' mean clock arrival | 0 | 1.5 | the analog macro's control pins and the SoC's registers, with the same 30 % |

The path from hist_addr to hist_data has two cycles. The mean clock arrival is taken with at_mean_arrival from the sign-off tool's SDC helper (/opt/signoff/sdc.tcl), which names the register nearest the mean as the reference pin once the tree is built.

### Power workload

The routed netlist runs in Icarus with the kit's cell models and no delays (flow/convert_tb.sv). After reset it converts 1024 samples of a full-scale sine at 127/1024 of the clock rate, applied as the comparators' thermometer code 0.5 ns after each rising edge, and no self-test runs, so the histogram's and the sequencer's clocks stay gated. The testbench checks every code against its input, and the script checks that neither gated clock nor any clock net below them changes in the VCD. OpenSTA takes the activity of every pin from the VCD of the converting window. A zero-delay simulation has no glitches, so their power is not in the figure.

### Results

The figures below come from one run of the flow bench (`signoff sim signoff/rimtrip.toml flow --corner tt_1p20V_27C`) on this machine on 2026-12-21, on the working tree before it was committed, from the routed layout with its extracted parasitics, with the constraint of then, which gave d at most 1.5 ns after clk. The flow has not been run to its end with the present constraint, d from 0.69 to 2.71 ns after clk.

| Figure | Slow | Fast | Bench figure | Limit |
|---|---|---|---|---|
| route_violations | | | 0 | 0 |
| setup slack | 0.413 ns | 1.368 ns | 0.413 ns | 0 |
| hold slack | 0.316 ns | 0.105 ns | 0.105 ns | 0 |
| power while converting, typical | | | 1.34 mW | printed; the goal total_power_mw adds the analog macro's power (signoff/pending) |

The worst setup path is a group count of the encoder, from a falling-edge register of d to a register of the first rising-edge stage (held[18] to partial[10] at the slow corner). The release of the falling-edge registers from their reset register has 0.95 ns of recovery slack at the slow corner. The worst hold paths are between the first two stages of the sequencer's window flags and from rst_n to the count registers.

Of the 1.34 mW, 0.74 mW is in registers, all but leakage of it in the 52 encoder registers, 0.43 mW in the clock tree and 0.18 mW in logic. The gated sequencer and histogram draw only leakage. Synthesis gives 1117 registers and 120,500 um^2 of cells, and the routed core is 35 % full.

The flow took 804 s of wall time and 1437 s of CPU time on two cores, 559 s of wall time in detailed routing, and the whole bench 814 s of wall time and about 24 CPU minutes, on a machine shared with other jobs.

## Verification

tests/logic/tb_rimtrip_logic.sv drives rimtrip_logic from a behavioural ramp and an ideal comparator array that changes d 1.5 ns after each rising edge. A reference model in the testbench forms the window of every ramp from its own samples, and each self-test must reproduce its histograms bin for bin. The one-ramp modes are run with single high and low, and a ramp run alone is compared edge for edge, from the start of its reset phase, with the same ramp inside a pair. tests/logic/cosim_smoke.sp runs the wrapper in d_cosim and checks the reset and release edges of one pair. Both run from tests/test_logic.py, which also synthesises the logic with the Yosys read_slang front end and runs a short testbench of the clock gates. That testbench counts the edges of both gated clocks. The histogram's clock must give none in 200 cycles of conversion with d changing every cycle, exactly 17 in one self-test on code 0 (the clearing edge and eight window samples a ramp) and none in conversion after it. The sequencer's clock must give none in conversion before and after the self-test and exactly 101 in it (from the start edge to the end edge of the shifted ramp). The testbench also checks that rst_n clears a bin with the clock gated.

## Logic bench and reset test

The logic bench runs the unchanged rimtrip_logic inside the real-number model of the analog front end (model/rimtrip_frontend.sv) in Icarus Verilog. The model has three parts.

| Part | Behaviour |
|---|---|
| ramp | plays the plain and the shifted held-node curve from files. Sample n is the n-th rising edge after ramp_reset falls, and takes shifted[n] while ramp_step is high and plain[n] otherwise. In reset the ramp stays at the first sample, and past the end of a curve it goes on at the slope of the last two samples. |
| sampler | takes the ramp while sel_ramp is high and vin otherwise, at the rising edge of clk |
| comparators | d[k-1] is high when held plus noise is above trip k, with trip k from a file of trip points. phc rises 0.1 ns after clk and the decision is on d 1.5 ns later. The noise is a seeded Gaussian draw for each comparator and each sample, with its sigma in mV given by the caller (0 turns it off). |

python/rimtrip/model.py compiles the model and runs it for the other benches: both histograms of a self-test, the codes of an input sequence in conversion, and a fixed-seed Monte Carlo of the yield free of missing codes over comparator offsets and ladder-unit mismatch.

The bench is the command `PYTHONPATH=python python3 -m rimtrip.logic_bench`, which runs in $SIGNOFF_DIR or in the folder given as its argument. It writes its inputs into that folder (trip points with deterministic errors of up to 0.25 LSB, slow and fast held-node curves whose sink current settles as in the ramp, and a stalled curve), builds both testbenches and prints two figures.

| Figure | Testbench | Counts |
|---|---|---|
| failures | model/rimtrip_logic_bench.sv | failed checks of the cases below |
| unknown_outputs | model/rimtrip_reset_test.sv | x or z output bits seen on the falling edges |

The testbench forms the expected histograms from the loaded curves and trips by the window rule of the section "Self-test", and reads both histograms through hist_addr in both address orders after busy falls.

| Case | Checked |
|---|---|
| conversion | every code from a level between its trips in a scrambled order, the rails, levels 0.1 mV either side of trips 1 and 31, a code two edges after its sample |
| bubble | trips 12 and 13 swapped, so that the code is the count of ones |
| slow pair, sixteen slow pairs | bins, pairs, truncated low, ramp parked at the end, 32 reset cycles before every release, ramp_step two cycles after each shifted release, sel_ramp equal to busy |
| start while busy | a second start pulse in the middle of one pair and of sixteen pairs changes nothing |
| one-ramp modes | ramps at 1 and 2 with one ramp, ramps at 2 with sixteen, and the other histogram at zero |
| fast pair, sixteen fast plain ramps | as for the slow ramps with the 384-cycle time-out |
| truncated window | a curve that settles inside code 3 runs to the time-out, sets truncated and fills 376 samples a ramp, and the next start clears truncated |
| saturation | plain bin 31 and shifted bin 0 are written to 65530 and 65535 through the hierarchy after the clear at start, and both read 65535 after the ramp has counted on |

No self-test can bring a bin to 65535 (at most 24448 counts), so the saturation case writes the two counters directly. Icarus cannot force a word of an array, so they are assigned once and then left to the logic.

The reset test drives rimtrip_logic alone from a falling thermometer ramp and walks hist_addr through every bin. The outputs are not looked at before reset is first asserted. From then on every output bit is checked on every falling edge, through reset, a fast self-test after release, and a second reset asserted in the middle of another self-test.

The planted fault window_zero_run closes the window after seven samples of code 0 instead of eight, and the bench reports failures in every self-test case.
