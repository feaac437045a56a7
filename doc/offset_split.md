# Comparator offset split by stage

The offset of the lowest tap was split by stage on the schematic slice, with the kit's mismatch switched on for one group of devices at a time. Every MOS subcircuit of the kit and every rppd and rhigh takes an instance parameter mm_ok, and mm_ok=0 sets the sigma of each of that device's draws to zero. The offset testbench was otherwise unchanged: 30 fixed-seed samples, bisection on the held source over plus and minus 25.6 mV around the simulated tap 1, one clock cycle a trial.

## Groups

| Group | Devices |
|---|---|
| first stage pair | xpre_inp, xpre_inn of comparator 1 |
| first stage tail | xpre_tail |
| first stage loads | xpre_load_p, xpre_load_n (rppd) |
| second stage pair | xamp_inp, xamp_inn |
| second stage tail | xamp_tail |
| second stage loads | xamp_load_p, xamp_load_n (rhigh) |
| StrongARM | xinp, xinn, xtail, the four latch devices and the four reset switches |
| bias generator | xbias_res, xbias_diode |
| ladder | xunit1 to xunit28, xrefn, xrefp |
| rest | comparators 2 to 4, sampling switch, dummy and source resistor |
| cells | every standard cell (SR latch, clock buffers, next stage) |

Draws are not aligned between runs. A device with mm_ok=0 takes no random number, so a group's devices take the first numbers of the sequence whichever group is on. Each group's sigma is therefore valid, but the samples of different runs can not be added one by one, and the split is checked against its total by root-sum-square only.

The first split at ff left the standard cells' mismatch on in every run, because the simulated netlist takes the cells from the kit. Both tail groups gave the same figures to within 0.05 mV per sample (0.70 mV sigma), although their draws act on different devices, so their figure is the cells' own. The ff column below subtracts 0.70 mV in quadrature from each group of that run. The ss split and every run after it took the cells from a copy with mm_ok on each device, so that the cells form a group of their own.

## Split

Schematic slice, offset testbench, 30 samples, 1.08 V. Runs `split_ff` (ff devices, fast passives, 85 C) and `split_ss`, `split2` (ss devices, slow passives, -40 C).

| Group | ff, 1.08 V, 85 C | ss, 1.08 V, -40 C |
|---|---|---|
| first stage pair | 1.92 mV (2.04 with cells) | 2.70 mV |
| first stage tail | under 0.1 mV | 0.35 mV with both tails, the ladder and the rest (27 samples) |
| first stage loads | 0.52 mV | 0.32 mV |
| second stage pair | 2.26 mV | 2.54 mV |
| second stage tail | under 0.1 mV | in the line above |
| second stage loads | 1.76 mV | 0.77 mV |
| StrongARM | 4.78 mV | 1.85 mV |
| bias generator | 0.57 mV | 0.02 mV |
| ladder | 0.2 mV | in the first stage tail line |
| rest | 0.35 mV | in the first stage tail line |
| cells | 0.70 mV | 0.10 mV |
| root-sum-square | 6.0 mV | 4.25 mV |
| all mismatch on | 7.01 mV | 3.58 mV |

With no mismatch at all the offset is 0.76 mV at ff, 1.08 V and 85 C, the same in every sample. No sample tripped outside the search range (largest 14.3 mV at ff). The sigma of 30 samples is known to about 13 % (one standard error), so a root-sum-square of 6.0 mV against 7.01 mV at ff, and of 4.25 mV against 3.58 mV at ss, are within the spread of the estimates and do not point at an interaction between the stages. At ss the first stage pair (2.70 mV) and the second stage pair (2.54 mV) dominate, and the StrongARM gives 1.86 mV behind a gain of 4.2.

## Cause

The StrongARM dominates at ff, 1.08 V and 85 C, because the gain in front of it falls to 1.47 there. Operating points of one sample without mismatch, with held at tap 1 (schematic, testbench `oppoint`):

| Corner | First stage gain | Second stage gain | Held to StrongARM | StrongARM input level |
|---|---|---|---|---|
| ss, 1.08 V, -40 C | 1.85 | 2.27 | 4.20 | 0.95 V |
| tt, 1.20 V, 27 C | 1.82 | 1.66 | 3.02 | 1.07 V |
| ff, 1.32 V, 85 C | 1.73 | 1.16 | 2.00 | 1.20 V |
| ff, 1.08 V, 85 C | 1.50 | 0.98 | 1.47 | 0.99 V |

The second stage's current follows the rppd bias resistor, (vdd - vgs)/R, and is lowest at 1.08 V, while its rhigh loads are at their lowest at the fast corner and 85 C (-2300 ppm/K). At ff, 1.08 V and 85 C each load drops only 88 mV (4.68 uA into 18.8 kOhm), and at gm/ID 11.6 the stage's gain is 0.98. The earlier estimate of 3.2 mV took the gains at ff and 1.32 V (1.72 and 1.45) and the pairs' own figures, and left out both the loss of gain at 1.08 V and the latch devices of the StrongARM, which together give 4.8 mV at the input there.

Every device of the preamplifier's signal path stays saturated at ff, 1.08 V and 85 C (vds - vdsat: first stage pair 0.52 V, second stage pair 0.25 V). The first stage's tail sits at the edge of saturation at tap 1 at every corner (vds - vdsat of -0.001 V at ff 1.08 V 85 C, -0.003 V at ss, -0.033 V at ff 1.32 V), so it carries 8 to 23 % less than 1.5 times the generator's current. Its mismatch does not reach the offset (under 0.1 mV), but it lowers the first stage's gain at ff, 1.08 V and 85 C to 1.50.

The two-cycle trial was not compared with the one-cycle trial in this split. The comparison of the reference page "Comparator and slice" (0.6 to 0.8 mV higher at tt and ss) moves the mean, not the spread.

## Sizing

Every attempt keeps the currents and the first stage as built, so the held node's capacitance and the power stay as they are. Offset testbench, 30 samples, schematic, 1.08 V. Decision testbench at 10 mV, schematic.

| Attempt | ff, 1.08 V, 85 C | ss, 1.08 V, -40 C | Decision at ss | Decision, ff devices, slow passives, 1.32 V | Decision at tt | Energy at tt |
|---|---|---|---|---|---|---|
| as built | 7.01 mV | 3.58 mV | 0.674 ns | 0.330 ns | 0.414 ns | 201 fJ |
| A. second stage loads rppd 0.5 um, 19 um with 3 bends | 4.48 mV | 3.42 mV | 0.659 ns | 0.329 ns | 0.407 ns | 198 fJ |
| B. as A, second stage pair 4 um / 1 um (2 fingers) | 3.78 mV | 2.92 mV | 0.669 ns | 0.361 ns | 0.415 ns | 198 fJ |
| C. as B, loads 24 um with 3 bends | 3.51 mV | 2.81 mV | 0.674 ns | no decision | 0.421 ns | 196 fJ |

An rppd load tracks the bias resistor, so the second stage's drop and gain hold over the corners (1.81 at ff, 1.08 V, 85 C and 2.36 at ss with attempt A, against 0.98 and 2.27), and its pairs match far better than rhigh of the same value. Attempt A leaves the gain at ss nearly where it was, so the decision time at ss does not grow. The larger second-stage pair of attempt B halves that pair's share and loads the first stage with twice the gate area. It is the size that once kept too much of the last sample on the extracted slice, and it depends on the equalizing switch across each stage's output pair. Attempt C raised the second stage's gain further (2.69 at ff, 1.08 V, 85 C and 3.53 at ss), and at ff devices with slow passives q1 no longer flipped on alternate cycles at 10 mV, which is the memory failure seen before on the extracted slice. It needs the equalizing switch and is not taken.

Attempt B is recommended. It meets 4 mV at ff, 1.08 V and 85 C (3.78 mV) and the 3 mV stretch at ss (2.92 mV) on the schematic, with the second stage's gain at 2.22 at ff, 1.08 V, 85 C and 2.91 at ss, the StrongARM's input level at 0.91 and 0.94 V, and the second-stage pair saturated (vds - vdsat 0.14 V at ff, 1.08 V, 85 C and 0.31 V at ss). The held kick at ff devices with slow passives rises from 3.83 to 4.47 mV. The extracted slice was not run.

```
-xamp_inp amp_n pre_p amp_tail vss sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
-xamp_inn amp_p pre_n amp_tail vss sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
+xamp_inp amp_n pre_p amp_tail vss sg13_lv_nmos w=4u l=1u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
+xamp_inn amp_p pre_n amp_tail vss sg13_lv_nmos w=4u l=1u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
-xamp_load_p vdd amp_p vss rhigh w=1u l=9u b=1
-xamp_load_n vdd amp_n vss rhigh w=1u l=9u b=1
+xamp_load_p vdd amp_p vss rppd w=0.5u l=19u b=3
+xamp_load_n vdd amp_n vss rppd w=0.5u l=19u b=3
```

## Runs

| Run | Testbench, corner, samples | CPU time |
|---|---|---|
| split_ff | 11 groups, ff, 1.08 V, 85 C, 30 samples each | 45.3 min (8.2 s a sample) |
| split_ss | 7 groups, ss, 1.08 V, -40 C, 30 samples each | about 8 to 10 s a sample |
| split2 | all and first stage pair at ss, all at ff, 30 samples each | about 15 min |
| size_a, size_b, size_c | offset at ff and ss, 30 samples each, with oppoint | 10.3 min for size_a |
| dec_base, dec_a, dec_b, dec_c | decision at ss, at ff devices with slow passives and at tt | 32 to 33 s each |
| op_* | oppoint, one operating point and two more at plus and minus 1 mV | 3.3 s |
