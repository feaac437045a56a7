"""How a node reset to ground each cycle and then joined to the ramp bends alpha.

A bootstrapped sampling switch does this with its capacitor's bottom plate. Here a
5 fF kit capacitor stands for that plate's parasitic: it is grounded while the clock
is high and joined to the ramp while it is low, through thin-oxide switches. The slow
ramp pair runs with and without it, and the shift at the first and last samples of
the span is printed beside the loss that 1 - exp(-N Cp / C) predicts.

``python3 -m rimtrip.bootstrap_case WORKDIR`` (tt, 1.2 V, 27 C).
"""

import sys
from pathlib import Path

import numpy as np

from rimtrip import bench
from rimtrip.crossings import corner_files
from rimtrip.spice import run_ngspice

PARASITIC_F = 5e-15
RAMP_F = 10.3e-12


def deck(corner, trim, ramp_cycles, parasitic):
    vdd, period = corner.vdd, 1 / corner.fclk
    reset, on, step, releases, end = bench.ramp_controls(vdd, period, 4, 32, ramp_cycles)
    lines = [bench.deck_head(corner, "bootstrap plate case"),
             f"vdd vdd 0 {vdd}",
             f"vrefp refp 0 {corner.refp}",
             f"vclk clk 0 pulse(0 {vdd} {period / 2} 50p 50p {period / 2 - 50e-12} {period})",
             "xiclk clkb clk vdd 0 sg13g2_inv_1",
             f"vreset reset 0 {bench.pwl(reset)}", f"von on 0 {bench.pwl(on)}", f"vstep step 0 {bench.pwl(step)}",
             "xcload ramp 0 cap_cmim w=28u l=28u"]
    lines += [f"vtrim{bit} trim{bit} 0 {vdd * value}" for bit, value in enumerate(bench.trim_bits(trim))]
    lines.append("xramp vdd 0 refp ramp on reset step 0 trim0 trim1 trim2 trim3 rimtrip_ramp")
    if parasitic:
        lines += ["xjoin ramp clkb plate 0 sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u",
                  "xjoinp ramp clk plate vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u",
                  "xground plate clk 0 0 sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u",
                  f"xplate plate 0 cparasitic c={PARASITIC_F}"]
    lines += [".save v(ramp) v(clk)", f".tran 1n {end}", ".control", "run",
              "wrdata case.txt v(ramp) v(clk)", ".endc", ".end"]
    return "\n".join(lines) + "\n", releases


def shifts(workdir, corner, trim, ramp_cycles, parasitic):
    text, releases = deck(corner, trim, ramp_cycles, parasitic)
    run_ngspice(text, workdir)
    time, columns = bench.read_columns(Path(workdir) / "case.txt", 2)
    period = 1 / corner.fclk
    instants = bench.crossings(time, columns[:, 1], corner.vdd / 2, rising=True)
    ramps = []
    for index, release in enumerate(releases):
        stop = releases[1] - 32 * period if index == 0 else time[-1]
        chosen = instants[(instants > release) & (instants < stop)]
        ramps.append(np.interp(chosen, time, columns[:, 0]))
    plain, shifted = ramps
    count = min(len(plain), len(shifted))
    inside = np.nonzero((plain[:count] < bench.TAPS[-1]) & (plain[:count] > bench.TAPS[0]))[0]
    shift = shifted[:count] - plain[:count]
    return shift[inside[0]], shift[inside[-1]], len(inside)


def main(workdir):
    corner = corner_files("tt_1p20V_27C", Path(workdir))
    trim, trial = bench.trim_search(corner, False, 512, corner.workdir / "trim", log=lambda text: None)
    ramp_cycles = int(np.ceil(trial.bottom_cycles)) + 16
    for parasitic in (False, True):
        first, last, samples = shifts(corner.workdir / f"case_{int(parasitic)}", corner, trim,
                                      ramp_cycles, parasitic)
        label = f"{PARASITIC_F * 1e15:.0f} fF plate" if parasitic else "no plate"
        print(f"{label}: shift {first * 1e3:.3f} mV at trip 31, {last * 1e3:.3f} mV at trip 1, "
              f"loss {(1 - last / first) * 100:.2f} % over {samples} samples")
    print(f"1 - exp(-N Cp / C) predicts {(1 - np.exp(-samples * PARASITIC_F / RAMP_F)) * 100:.2f} %")


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: python3 -m rimtrip.bootstrap_case WORKDIR")
    main(sys.argv[1])
