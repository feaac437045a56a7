# Charge pump start-up

The sampler's boosted gate level vbst comes from a cross-coupled doubler inside rimtrip_sampler, pumped by two sg13g2_inv_4 buffers of the track clock. Its two flying capacitors are cap_cmim of 25.8 um square (about 1.0 pF each) and its reservoir on vbst is 36.5 um square (about 2.0 pF). The charging NMOS pair and the output PMOS pair are thin-oxide devices, with the PMOS bulks on vbst. The pump is the one block of the converter that must start itself, and it only pumps while the clock runs. The specification's row pump_startup asks for vbst within 5 % of its final value within 1000 ns of the clock starting, from every node at 0 V, at every corner.

## Testbench

benches/startup.sp holds rimtrip_sampler and rimtrip_clocks as the converter connects them, and starts every node at 0 V (transient with uic, no operating point).

| Element | In the testbench |
|---|---|
| vdd, driver supply | both rise from 0 V to vdd in 50 ns |
| clk | sg13g2_buf_4 on the driver supply, from a 50 ps edge source, low until the first rising edge at 100 ns, then 200 MHz |
| phc | 195 fF, the clock inputs of the 31 comparators (6.3 fF each at tt, from the charge of one clock edge into one comparator) |
| vin | 0.76 V through about 100 Ohm of rppd, rising with the supply |
| ramp | held at vdd through rppd with the 20 pF of the ramp capacitor, as during the ramp's reset |
| sel_ramp | low from sg13g2_buf_1, so the input is selected |
| held | 1.5 pF of cparasitic |

The held node's load is a fixed capacitor, the largest held capacitance that the heldcap bench finds over the span at tt with the extracted slices. It only loads the sampling switch, and vbst does not carry it, so a fixed value is adequate for this figure. Only vbst is saved.

The run lasts 1.5 us, 1400 ns of clock. The final value is the mean of vbst over the last 20 cycles. settle_ns is the time from the clock's first edge to the last time point at which vbst lies outside 5 % of the final value. vbst_final_v is printed beside it. settle_ns is left unprinted, so the row fails, in each of these cases:

- the final value is under 1.5 vdd, because a pump that stalls near vdd also settles,
- vbst is outside the band at any point of the last 40 cycles,
- the means of the last two windows of 20 cycles differ by more than 1 %.

The measurement was checked with a piecewise-linear vbst in place of the circuit. A rise ending at 600 ns gave 474.9 ns (475 ns expected), an overshoot to 3.0 V returning to 2.4 V gave 520.0 ns (520 ns expected), and a rise that never ended, a rise ending 70 ns before the end of the run and a level stalled at 1.3 V printed no settle_ns.

## Results

Run with `signoff sim signoff/rimtrip.toml startup --corner CORNER`, schematic. The supply crossings add `--at vdd=1.32` to the ss corner and `--at vdd=1.08` to the ff corner. The passive crossings use benches/crossings.toml, which includes signoff/rimtrip.toml and adds the ss corner with fast passives (res, cap and hbt bcs) and the ff corner with slow passives (wcs), at the corners' own supply and temperature. CPU minutes are user and system time of the whole command, one ngspice thread. The crossings ran two at a time on a loaded machine. These runs had a held load of 1.11 pF and a 10 pF ramp stand-in; with the present deck (1.5 pF and 20 pF) the CI run on a clean clone of commit c9d45d8 gave 38.8, 64.6 and 28.7 ns at tt, ss and ff, and make crossing-benches 43.2, 38.9 and 69.2 ns at ss 1.32 V, ff 1.08 V and ss with fast passives.

| Corner | vbst_final_v (V) | settle_ns | CPU minutes |
|---|---|---|---|
| tt, 1.20 V, 27 C | 2.148 | 38.8 | 2.1 |
| ss, 1.08 V, -40 C | 1.867 | 64.6 | 2.4 |
| ff, 1.32 V, 85 C | 2.357 | 28.7 | 2.2 |
| ss, 1.32 V, -40 C | 2.396 | 39.0 | 3.2 |
| ff, 1.08 V, 85 C | 1.909 | 36.0 | 2.9 |
| ss, 1.08 V, -40 C, fast passives | 1.847 | 56.7 | 2.6 |
| ff, 1.32 V, 85 C, slow passives | 2.390 | 30.8 | 2.3 |

The pump starts at every corner and crossing and settles within 65 ns, against 1000 ns. In every run the last two 20-cycle means agree within 0.001 %. At ss, 1.08 V and -40 C vbst sits at 0.26 V until the clock starts, reaches 1.33 V 30 ns after it and 1.86 V after 100 ns, and ripples by 38 mV peak to peak (2 % of the final value) once settled.

A run costs 2.1 to 2.4 CPU minutes at the three corners. The time points follow the clock edges (about 240 a cycle), so a longer print step does not shorten the run.

## Stalled pump

The failure note "Sampler: boosted level stalls at ss and -40 C" describes a pump with thick-oxide charging and output devices that stalled at 1.22 V. A copy of the present netlist with its four pump devices changed to sg13_hv_nmos and sg13_hv_pmos of 0.45 um length, run through this testbench at ss, 1.08 V and -40 C, stalled at 1.09 V. The testbench printed vbst_final_v = 1.09467 and no settle_ns, so the row fails on such a pump. The deck would have measured that stalled level as settled in about the same time as a working pump, without the check for a final value under 1.5 vdd.
