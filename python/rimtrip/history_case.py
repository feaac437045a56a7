"""A shifted ramp run alone from power-up against the same ramp after a plain one.

The converter bench runs the plain and the shifted ramp as two processes from power-up,
which holds only if a ramp does not remember the one before it. Here the ramp, the
sampler, the clocks and the held node's load run one fast pair in one process and the
shifted ramp alone in another, at tt, and the held-node curves of the two shifted ramps
are compared sample by sample over the span, at reltol 1e-4.

``python3 -m rimtrip.history_case WORKDIR``
"""

import sys
from pathlib import Path

import numpy as np

from rimtrip import bench, model_bench
from rimtrip.crossings import corner_files
from rimtrip.spice import run_parallel

LIMIT_LSB = 0.005


def curve_difference(after_plain, alone):
    """Largest difference of two held-node curves inside the span, in LSB."""
    count = min(len(after_plain), len(alone))
    first, second = np.asarray(after_plain[:count]), np.asarray(alone[:count])
    inside = (first < bench.TAPS[-1]) & (first > bench.TAPS[0])
    if inside.sum() < 10:
        raise RuntimeError("fewer than 10 samples of the shifted ramp fall inside the span")
    return float(np.max(np.abs(first[inside] - second[inside])) / bench.LSB)


def main(workdir):
    corner = corner_files("tt_1p20V_27C", Path(workdir))
    trim, trial = bench.trim_search(corner, True, 128, corner.workdir / "trim", log=lambda text: None)
    cycles = model_bench.ramp_cycles(trial, "shifted")
    period = 1 / corner.fclk

    runs = {"pair": (False, True), "alone": (True,)}
    jobs, windows = [], {}
    for name, shifted in runs.items():
        deck, releases, end = model_bench.model_deck(corner, trim, cycles, shifted, fast=True,
                                                     options=bench.OPTIONS)
        jobs.append((deck, corner.workdir / name))
        windows[name] = (releases[-1], end)
    run_parallel(jobs, timeout=3600 * 4)

    curves = {}
    for name in runs:
        time, columns = bench.read_columns(corner.workdir / name / "model.txt", 2)
        curves[name] = model_bench.sampled_ramp(time, columns[:, 0], columns[:, 1], *windows[name], corner.vdd)
    difference = curve_difference(curves["pair"], curves["alone"])
    print(f"trim {trim}, {cycles} cycles a ramp, period {period * 1e9:.1f} ns")
    print(f"shifted ramp after a plain one against alone from power-up: {difference:.4f} LSB at most "
          f"inside the span (limit {LIMIT_LSB} LSB)")


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: python3 -m rimtrip.history_case WORKDIR")
    main(sys.argv[1])
