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

ramp_fast and ramp_trim do not follow the inputs in idle. They keep the values latched at the last start, and are zero after reset. Every output except hist_data is a register. hist_data is a combinational read of the addressed bin.

After reset the logic is idle with the ramp parked (ramp_reset high, ramp_on and ramp_step low), busy, sel_ramp, truncated, pairs and every bin at zero. No output is unknown once rst_n has been asserted.

## Conversion

The comparators evaluate while clk is high and reset while it is low, and their SR latches hold each decision through the low phase. A decision is ready 1.5 ns after the rising edge, so d is captured on the falling edge of clk, which leaves half a period of hold margin. All other registers are clocked on the rising edge.

The encoder counts the ones in the captured word. A single bubble below the transition or a single sparkle above it therefore moves the code by exactly one, and no pattern can give a code far from the number of comparators that tripped. The count is registered into code.

## Latency

A sample is named by the rising edge at which the track-and-hold takes it.

| Edge | Event |
|---|---|
| k | sample taken, comparators evaluate |
| k + 1/2 (falling) | decision captured |
| k + 1 | code of the sample on the code output |
| k + 2 | histogram bin of the sample counted |

The window of each ramp is decided on the sample edges, and its flags are delayed by two cycles to meet the codes, so the latency is the same for every sample of both ramps and does not bias the trip points.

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

A window is therefore at most T - 8 samples long (376 fast, 1528 slow). A window that ends at its time-out without eight samples of code 0 sets truncated, which stays high until the next start. The ramp ends at edge E = L + 2, where L is the edge of the last sample in the window. E is also the edge that counts that sample.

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

## Verification

tests/logic/tb_rimtrip_logic.sv drives rimtrip_logic from a behavioural ramp and an ideal comparator array that changes d 1.5 ns after each rising edge. A reference model in the testbench forms the window of every ramp from its own samples, and each self-test must reproduce its histograms bin for bin. The one-ramp modes are run with single high and low, and a ramp run alone is compared edge for edge, from the start of its reset phase, with the same ramp inside a pair. tests/logic/cosim_smoke.sp runs the wrapper in d_cosim and checks the reset and release edges of one pair. Both run from tests/test_logic.py, which also synthesises the logic with the Yosys read_slang front end.
