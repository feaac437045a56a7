"""The sampler deck's pedestal arithmetic, run on a held node of known pedestal.

The deck's parameters, input and .control section are kept as they are. Held follows the input
through an ideal source with a chosen pedestal, and every other node the deck reads is a fixed
source. The switch and mux conductances do not exist here, so their measures fail, which ngspice
reports as an error; the run is therefore made directly rather than through run_ngspice.
"""

import re
import subprocess
from pathlib import Path

import numpy as np
import pytest

from rimtrip.deck import parse_figures

DECK = (Path(__file__).resolve().parent.parent / "benches" / "sampler.sp").read_text()
LEVELS = 0.52 + 0.06 * np.arange(9)


def stimulus():
    lines = DECK[:DECK.index(".control")].splitlines()
    kept = [line for line in lines if line.startswith((".param", ".csparam"))]
    start = next(index for index, line in enumerate(lines) if line.startswith("vinput"))
    end = start + 1
    while lines[end].startswith("+"):
        end += 1
    return kept + lines[start:end]


# trk rises 0.4 ns after each falling clk edge, as at ff
TRK = "pulse(0 1.2 0.4n 50p 50p 2.2n 5n)"


def circuit(pedestal, trk=TRK):
    nodes = sorted(set(re.findall(r"v\((xdut\.[a-z_]+)\)", DECK)))
    lines = [".param vdd=1.2 fclk=200e6 refp=1.0 refn=0.52"] + stimulus()
    lines += ["rsource input_source vin 100", "vramp ramp 0 0.76", f"vtrk trk 0 {trk}", "vtrk_b trk_b 0 0",
              "vsampler vdd_sampler 0 1.2", "rsampler vdd_sampler 0 12k",
              f"bheld held 0 v = v(vin) + {pedestal}"]
    lines += [f"v{index} {node} 0 {2.6 if node == 'xdut.vbst' else 0}" for index, node in enumerate(nodes)]
    return "\n".join(lines)


def run(pedestal, tmp_path, trk=TRK):
    deck = "sampler measure test\n" + circuit(pedestal, trk) + "\n" + DECK[DECK.index(".control"):]
    (tmp_path / "run.sp").write_text(deck)
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=tmp_path, capture_output=True, text=True,
                            timeout=300)
    return parse_figures(result.stdout + result.stderr)


def test_bend_of_a_parabola(tmp_path):
    # 20 mV/V2 about mid-span with a slope of -3 mV/V, so neighbouring slopes run from
    # 20 * (0.52 + 0.58 - 1.52) - 3 to 20 * (0.94 + 1.00 - 1.52) - 3 mV/V
    figures = run("0.02 * (v(vin) - 0.76) ^ 2 - 0.003 * v(vin)", tmp_path)
    assert figures["pedestal_bend_mv_per_v"] == pytest.approx(20 * 0.84, abs=0.05)
    assert figures["pedestal_slope_mv_per_v"] == pytest.approx(-3, abs=0.05)
    assert figures["pedestal_low_mv"] == pytest.approx(20 * 0.24 ** 2 - 3 * 0.52, abs=0.02)
    assert figures["pedestal_high_mv"] == pytest.approx(20 * 0.24 ** 2 - 3 * 1.00, abs=0.02)


def test_bend_of_a_knee_between_levels(tmp_path):
    # 5 mV/V below 0.79 V and 25 mV/V above it, so the pair across the knee reads 15 mV/V
    figures = run("0.005 * v(vin) + 0.02 * max(v(vin) - 0.79, 0)", tmp_path)
    assert figures["pedestal_bend_mv_per_v"] == pytest.approx(20, abs=0.05)
    assert figures["pedestal_slope_mv_per_v"] == pytest.approx(5 + 20 * 0.21 / 0.48, abs=0.05)


def test_no_bend_from_a_held_node_that_still_moves(tmp_path):
    # 0.1 mV a nanosecond, so the two readings of a level differ by 0.5 mV
    figures = run("1e5 * time", tmp_path)
    assert "pedestal_bend_mv_per_v" not in figures
    assert "pedestal_slope_mv_per_v" not in figures


def test_no_resistance_without_the_switch(tmp_path):
    figures = run("0", tmp_path)
    assert figures["pedestal_bend_mv_per_v"] == pytest.approx(0, abs=0.01)
    assert "r_on_max_ohm" not in figures


def test_held_is_read_before_trk_rises(tmp_path):
    # held carries a bend of 42 mV/V only while trk is high, from 0.4 or 1.2 ns after clk falls
    bent = "(v(trk) > 0.6 ? 0.05 * (v(vin) - 0.76) ^ 2 : 0)"
    for trk in (TRK, "pulse(0 1.2 1.2n 50p 50p 1.4n 5n)"):
        figures = run(bent, tmp_path, trk)
        assert figures["pedestal_bend_mv_per_v"] == pytest.approx(0, abs=0.01)


def test_no_bend_without_a_rise_of_trk(tmp_path):
    figures = run("0", tmp_path, trk="0")
    assert "pedestal_bend_mv_per_v" not in figures
