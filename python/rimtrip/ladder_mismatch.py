"""Mismatch of one ladder unit (rppd 6 um by 0.9 um) from the kit's mismatch models.

Ten ngspice runs, each with its own seed, draw 64 units each at tt and 27 C, and the
relative sigma of their resistance is printed. The model's yield run takes this figure.

``python3 -m rimtrip.ladder_mismatch WORKDIR``
"""

import sys
from pathlib import Path

import numpy as np

from rimtrip.spice import MODELS, OSDI, run_ngspice

UNITS = 64
SEEDS = range(1, 11)


def deck():
    lines = ["ladder unit mismatch", f".lib {MODELS}/cornerRES.lib res_typ_mismatch", ".temp 27"]
    for unit in range(UNITS):
        lines += [f"v{unit} a{unit} 0 1", f"x{unit} a{unit} 0 0 rppd w=6u l=0.9u b=0"]
    lines += [".control", "op"] + [f'echo "current{unit} = $&i(v{unit})"' for unit in range(UNITS)]
    return "\n".join(lines + [".endc", ".end"]) + "\n"


def resistances(log):
    values = {}
    for line in log.splitlines():
        if line.startswith("current") and "=" in line:
            name, text = line.split("=")
            values[int(name.strip()[7:])] = -1.0 / float(text)
    if sorted(values) != list(range(UNITS)):
        raise RuntimeError(f"the run printed {len(values)} of {UNITS} unit currents")
    return np.array([values[unit] for unit in range(UNITS)])


def main(workdir):
    samples = []
    for seed in SEEDS:
        folder = Path(workdir) / f"seed{seed}"
        folder.mkdir(parents=True, exist_ok=True)
        log = run_ngspice(deck(), folder, init=[f"set rndseed={seed}"])
        samples.append(resistances(log))
    values = np.concatenate(samples)
    print(f"{len(values)} units, mean {values.mean():.3f} Ohm, sigma {100 * values.std() / values.mean():.3f} %")


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: python3 -m rimtrip.ladder_mismatch WORKDIR")
    main(sys.argv[1])
