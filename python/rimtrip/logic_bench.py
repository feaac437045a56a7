"""Logic bench: the self-checking testbench of rimtrip_logic inside the model, and the
reset test, both in Icarus Verilog.

Runs in $SIGNOFF_DIR, or in the folder given as the first argument, and prints
``failures = N`` and ``unknown_outputs = N``. A build or a run that fails exits non-zero.
"""

import os
import re
import sys
from pathlib import Path

import numpy as np

from rimtrip import bench, cosim, model

LSB = bench.LSB
TAPS = bench.TAPS

# fewer checks than this means that a part of the bench never ran
MIN_CHECKS = 150
MIN_LOOKS = 400


def slow_ramp(length, rate, settle, start=1.07):
    """Held node of a ramp whose sink current starts at 1.5 times its final value and
    settles with the given time constant in samples."""
    n = np.arange(length, dtype=float)
    return start - rate * (n + 0.5 * settle * (1 - np.exp(-n / settle)))


def cases():
    """The bench's inputs by file name: trip points, held-node curves and a stalled ramp."""
    k = np.arange(1, 32)
    trips = TAPS + 0.25 * LSB * np.sin(1.7 * k)
    bubble = trips.copy()
    bubble[11], bubble[12] = trips[12] + LSB / 4, trips[11] - LSB / 4

    # about 512 and 128 samples for 32 LSB, with the shift growing by 1 % over the ramp
    slow = slow_ramp(720, 0.48 / 560, 160.0)
    fast = slow_ramp(260, 0.48 / 140, 40.0)

    def growth(curve):
        return 2 * LSB * (1 + 0.01 * np.arange(len(curve)) / len(curve))

    # settles inside code 3, so the window ends at its time-out
    stall = TAPS[2] + LSB / 2 + 0.45 * np.exp(-np.arange(400) / 30.0)
    return {"trips.txt": trips, "bubble_trips.txt": bubble,
            "slow_plain.txt": slow, "slow_shifted.txt": slow + growth(slow),
            "fast_plain.txt": fast, "fast_shifted.txt": fast + growth(fast),
            "stall.txt": stall}


def write_cases(folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for name, values in cases().items():
        np.savetxt(folder / name, values, fmt="%.9e")
    return folder


def figures(lines, names, minimum):
    """The "name = N" figures of a run and its count of checks; FAIL and indented
    lines are messages, and any other line raises."""
    found, messages = {}, []
    for line in lines:
        match = re.fullmatch(r"(\w+) = (\d+)", line)
        if match and match.group(1) in names and match.group(1) not in found:
            found[match.group(1)] = int(match.group(2))
        elif line.startswith("FAIL at ") or line.startswith("  "):
            messages.append(line)
        else:
            raise RuntimeError(f"logic bench output not understood: {line!r}")
    missing = [name for name in names if name not in found]
    if missing:
        raise RuntimeError(f"logic bench printed no {', '.join(missing)}")
    count_name = names[0]
    if found[count_name] < minimum:
        raise RuntimeError(f"only {found[count_name]} {count_name} where the bench makes {minimum} or more")
    return found, messages


def run(folder, rtl=cosim.RTL):
    """Builds and runs both testbenches in folder; returns (failures, unknown_outputs, messages)."""
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    case_folder = write_cases(folder / "cases")
    logic = cosim.logic_sources(rtl)

    image = model.compile_top("rimtrip_logic_bench",
                              [model.PACKAGE, model.FRONT_END, model.MODEL / "rimtrip_logic_bench.sv", *logic],
                              folder)
    lines = model.simulate(image, [f"+cases={case_folder}"], folder)
    bench_figures, messages = figures(lines, ("checks", "failures"), MIN_CHECKS)

    image = model.compile_top("rimtrip_reset_test", [model.MODEL / "rimtrip_reset_test.sv", *logic], folder)
    lines = model.simulate(image, [], folder)
    reset_figures, reset_messages = figures(lines, ("looks", "unknown_outputs"), MIN_LOOKS)
    return bench_figures["failures"], reset_figures["unknown_outputs"], messages + reset_messages


def main():
    folder = os.environ.get("SIGNOFF_DIR") or (sys.argv[1] if len(sys.argv) > 1 else None)
    if not folder:
        raise RuntimeError("no folder: set SIGNOFF_DIR or give one as the argument")
    failures, unknown, messages = run(folder)
    for line in messages:
        print(f"* {line.strip()}")
    print(f"failures = {failures}")
    print(f"unknown_outputs = {unknown}")


if __name__ == "__main__":
    bench.command_main(main, "logic")
