"""Shift flatness of the model bench's slow pair at reltol 1e-3, 1e-4 and 1e-5.

``python3 -m rimtrip.reltol_case WORKDIR`` (tt, 1.2 V, 27 C) runs the three pairs side
by side, six ngspice processes, and prints the flatness and the shift of each.
"""

import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from rimtrip import bench, model_bench
from rimtrip.crossings import corner_files

TOLERANCES = ("1e-3", "1e-4", "1e-5")


def main(workdir):
    corner = corner_files("tt_1p20V_27C", Path(workdir))
    trim, trial = bench.trim_search(corner, False, 512, corner.workdir / "trim", log=lambda text: None)
    print(f"trim {trim}, span {trial.span:.1f} samples with the held node's load")

    def pair(reltol):
        options = bench.OPTIONS.replace("reltol=1e-4", f"reltol={reltol}")
        return model_bench.run_pair(corner, trim, trial, corner.workdir / f"reltol_{reltol}", options,
                                    log=lambda text: None)

    with ThreadPoolExecutor(len(TOLERANCES)) as pool:
        curves = list(pool.map(pair, TOLERANCES))
    for reltol, (plain, shifted) in zip(TOLERANCES, curves):
        flatness, alpha = bench.shift_figures(plain, shifted)
        print(f"reltol {reltol}: shift_flatness_lsb {flatness:.4f}, alpha_lsb {alpha:.4f}")


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: python3 -m rimtrip.reltol_case WORKDIR")
    main(sys.argv[1])
