"""Shift flatness of the model bench's slow pair at reltol 1e-3, 2e-4 and 1e-4.

``python3 -m rimtrip.reltol_case WORKDIR [CORNER]`` (tt_1p20V_27C unless named; at ss the slow
pair stops at 1e-3, failure note "Model bench: time step too small at reltol 1e-3") runs the
three pairs side by side, six ngspice processes, each with the long runs' options but its own
reltol, and prints the flatness and the shift of each, and how far each pair's held samples lie
from the tightest.
"""

import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from rimtrip import bench, model_bench
from rimtrip.crossings import corner_files

# At 1e-5 the slow pair's transient operating point failed at ss ("Timestep too small" at the
# initial time point, 2026-12-22), so 1e-4 is the tightest here.
TOLERANCES = ("1e-3", "2e-4", "1e-4")


def main(workdir, name="tt_1p20V_27C"):
    corner = corner_files(name, Path(workdir))
    trim, trial = bench.trim_search(corner, False, 512, corner.workdir / "trim", log=lambda text: None)
    print(f"{name}: trim {trim}, span {trial.span:.1f} samples with the held node's load")

    def pair(reltol):
        return model_bench.run_pair(corner, trim, trial, corner.workdir / f"reltol_{reltol}", bench.long_options(reltol),
                                    log=lambda text: print(f"reltol {reltol}: {text}"))

    with ThreadPoolExecutor(len(TOLERANCES)) as pool:
        curves = list(pool.map(pair, TOLERANCES))
    tightest = curves[-1]
    for reltol, (plain, shifted) in zip(TOLERANCES, curves):
        flatness, alpha = bench.shift_figures(plain, shifted)
        apart = max(np.max(np.abs(mine[:len(theirs)] - theirs[:len(mine)]))
                    for mine, theirs in zip((plain, shifted), tightest))
        print(f"reltol {reltol}: shift_flatness_lsb {flatness:.4f}, alpha_lsb {alpha:.4f}, "
              f"held within {apart * 1e3:.3f} mV of reltol {TOLERANCES[-1]}")


if __name__ == "__main__":
    if len(sys.argv) not in (2, 3):
        sys.exit("usage: python3 -m rimtrip.reltol_case WORKDIR [CORNER]")
    main(*sys.argv[1:])
