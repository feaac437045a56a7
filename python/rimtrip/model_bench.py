"""Model bench: the slow ramp pair on transistors, whose held-node curves feed the model.

The ramp, the sampler and the clocks run one slow pair with the comparators' input
stages and the ladder as the held node's load. Run through signoff (command bench)
with the SIGNOFF_* variables set. Prints its figures as ``name = number``.
"""

import numpy as np

from rimtrip import bench
from rimtrip.spice import run_ngspice

PRE_CYCLES = 4
RESET_CYCLES = 32
TAIL_CYCLES = 16

# the comparator's first stage, which is all of it that the held node sees, with one bias
# generator for every four comparators as in the slices
LOAD_CELL = "rimtrip_comparator_input"



def model_deck(corner, trim, ramp_cycles):
    vdd, period = corner.vdd, 1 / corner.fclk
    reset, on, step, releases, end = bench.pair_controls(vdd, period, PRE_CYCLES, RESET_CYCLES,
                                                         ramp_cycles)
    bits = bench.trim_bits(trim)
    lines = [bench.deck_head(corner, "model bench slow pair"),
             f"vdd vdd 0 {vdd}",
             f"vddb vddb 0 {vdd}",
             f"vrefp refp_s 0 {corner.refp}",
             f"vrefn refn_s 0 {corner.refn}",
             "xrrefp refp_s refp 0 rppd w=10u l=0.5u b=0",
             "xrrefn refn_s tap0 0 rppd w=10u l=0.5u b=0",
             f"vclk clk_s 0 pulse(0 {vdd} {period / 2} 50p 50p {period / 2 - 50e-12} {period})",
             "xbclk clk clk_s vddb 0 sg13g2_buf_4",
             "xclocks vdd 0 clk phc trk trk_b rimtrip_clocks",
             "vin vin 0 0.76",
             "xsampler vdd 0 vin ramp held sel trk trk_b rimtrip_sampler",
             f"vreset reset_s 0 {bench.pwl(reset)}",
             f"von on_s 0 {bench.pwl(on)}",
             f"vstep step_s 0 {bench.pwl(step)}",
             "xbreset reset reset_s vddb 0 sg13g2_buf_1",
             "xbon on on_s vddb 0 sg13g2_buf_1",
             "xbstep step step_s vddb 0 sg13g2_buf_1",
             f"vsel sel_s 0 {vdd}",
             "xbsel sel sel_s vddb 0 sg13g2_buf_1",
             "vfast fast 0 0"]
    lines += [f"vtrim{bit} trim{bit} 0 {vdd * value}" for bit, value in enumerate(bits)]
    lines.append("xramp vdd 0 refp ramp on reset step fast trim0 trim1 trim2 trim3 rimtrip_ramp")

    # ladder and the comparators' input stages on held
    for unit in range(1, 33):
        top = "refp" if unit == 32 else f"tap{unit}"
        lines.append(f"xunit{unit} tap{unit - 1} {top} 0 rppd w=6u l=0.9u b=0")
    for group in range(8):
        lines += [f"xbiasr{group} vdd bias{group} 0 rppd w=0.5u l=30u b=5",
                  f"xbiasd{group} bias{group} bias{group} 0 0 sg13_lv_nmos w=2u l=1u ng=1 "
                  "as=0.68p ad=0.68p ps=4.68u pd=4.68u"]
    for tap in range(1, 32):
        lines.append(f"xinput{tap} vdd 0 held tap{tap} pre_p{tap} pre_n{tap} bias{(tap - 1) // 4} {LOAD_CELL}")
    lines += ["xwheld held 0 cparasitic c=90f",
              ".save v(held) v(phc)",
              f".tran 0.5n {end + 4 * period}",
              ".control",
              "run",
              "wrdata model.txt v(held) v(phc)",
              ".endc",
              ".end"]
    return "\n".join(lines) + "\n", releases


def sampled_ramps(time, held, phc, releases, vdd, period):
    """Held node at the comparator clock's rising edges, counted from each release."""
    instants = bench.crossings(time, phc, vdd / 2, rising=True)
    ramps = []
    for index, release in enumerate(releases):
        end = releases[index + 1] - RESET_CYCLES * period if index + 1 < len(releases) else time[-1]
        chosen = instants[(instants > release) & (instants < end)]
        ramps.append(np.interp(chosen, time, held))
    return ramps


def main():
    corner = bench.corner_from_environment()
    work = corner.workdir
    trim, trial = bench.trim_search(corner, fast=False, target=512, workdir=work / "trim")
    print(f"* trim {trim} chosen, ramp span {trial.span:.1f} samples with a capacitor for the comparators")

    ramp_cycles = int(np.ceil(trial.bottom_cycles)) + TAIL_CYCLES
    deck, releases = model_deck(corner, trim, ramp_cycles)
    run_ngspice(deck, work / "run", timeout=3600)
    time, columns = bench.read_columns(work / "run" / "model.txt", 2)
    plain, shifted = sampled_ramps(time, columns[:, 0], columns[:, 1], releases, corner.vdd,
                                   1 / corner.fclk)

    flatness, alpha = bench.shift_figures(plain, shifted)
    index = np.arange(len(plain), dtype=float)
    top = bench.crossings(index, plain, bench.TAPS[-1], rising=False)
    bottom = bench.crossings(index, plain, bench.TAPS[0], rising=False)
    if len(top) == 0 or len(bottom) == 0:
        raise RuntimeError("the plain ramp does not cross both end trips at the held node")
    np.savetxt(work / "held_curves.txt", np.column_stack([plain[:len(shifted)], shifted[:len(plain)]]),
               header="held node at each sample after release: plain, shifted (V)")

    print(f"trim = {trim}")
    print(f"shift_flatness_lsb = {flatness:.6g}")
    print(f"alpha_lsb = {alpha:.6g}")
    print(f"ramp_inl_lsb = {bench.ramp_inl(plain):.6g}")
    print(f"span_samples = {(bottom[0] - top[0]) * 32 / 30:.6g}")


if __name__ == "__main__":
    bench.command_main(main, "model")
