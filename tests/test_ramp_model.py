from pathlib import Path

import numpy as np
import pytest

from rimtrip import bench, model, trip_figures
from rimtrip.crossings import corner_files
from rimtrip.solver import solve
from rimtrip.spice import run_ngspice

# the fast trim that CI chose at tt
TRIM = 7
SAMPLES = 200


def sampled_ramp(corner, step, folder):
    period = 1 / corner.fclk
    deck, release = bench.ramp_deck(corner, TRIM, True, 300 * period, step=step)
    run_ngspice(deck, folder)
    time, signals = bench.read_columns(Path(folder) / "trial.txt", 1)
    instants = release + period * np.arange(SAMPLES)
    instants = instants[instants <= time[-1]]
    return np.interp(instants, time, signals[:, 0])


@pytest.fixture(scope="module")
def ramps(tmp_path_factory):
    folder = tmp_path_factory.mktemp("ramp_model")
    corner = corner_files("tt_1p20V_27C", folder / "corner")
    return [sampled_ramp(corner, step, folder / kind) for kind, step in (("plain", False), ("shifted", True))]


def test_shift_of_the_ramp_through_the_model(ramps, tmp_path):
    # the ramp node alone at tt, fast, through the model's comparators at the nominal taps
    plain, shifted = ramps
    histograms = model.histograms(bench.TAPS, plain, shifted, tmp_path, pairs=1, fast=True, trim=TRIM)
    solution = solve(histograms["plain"], histograms["shifted"], ramps=1)
    shift = trip_figures.curve_alpha_lsb(plain, shifted, bench.TAPS)

    assert 1.5 < shift < 2.5
    assert abs(solution.alpha_lsb - shift) < 0.1, (
        f"solved alpha {solution.alpha_lsb:.3f} LSB against {shift:.3f} LSB in the ramp")
