"""The history deck's bisection and arithmetic, run on a stand-in of known trip points.

The deck's .control section is kept as it is. q1 is a level set by the trial's held and approach
parameters, so each history trips exactly where the stand-in puts it.
"""

from pathlib import Path

import pytest

from rimtrip.deck import parse_figures
from rimtrip.spice import run_ngspice

DECK = Path(__file__).resolve().parent.parent / "benches" / "history.sp"
TAP = 0.54


def control():
    text = DECK.read_text()
    return text[text.index(".control"):]


# held sits a pedestal away from the input, and q1 is high above a trip that moves with the approach
def stand_in(trip_mv, slope, pedestal=2e-3, q1="{(held_level > threshold) ? vdd : 0}"):
    return "\n".join([
        ".param vdd=1.2 fclk=200e6 refp=1.0 refn=0.52", ".param period={1/fclk}",
        ".param nominal={refn+(refp-refn)/32}", ".param shift=0 level=0 approach=60m",
        ".csparam half={vdd/2}", ".csparam nominal={refn+(refp-refn)/32}",
        f".param held_level={{nominal+shift+level+{pedestal}}}",
        f".param threshold={{{TAP}+{trip_mv}m+{slope}*approach}}",
        "vclk clk 0 pulse(0 1.2 2.5n 50p 50p 2.45n 5n)",
        "vphc phc 0 pulse(0 1.2 2.9n 50p 50p 1.9n 5n)",
        f"vtap xdut.tap1 0 {TAP}",
        "vheld held 0 {held_level}",
        f"vq q1 0 {q1}"])


def run(circuit, tmp_path):
    return parse_figures(run_ngspice("history test\n" + circuit + "\n" + control(), tmp_path))


@pytest.mark.parametrize("slope", [0.02, -0.02])
def test_history_finds_a_known_shift(slope, tmp_path):
    figures = run(stand_in(1.0, slope), tmp_path)
    assert figures["trip_far_mv"] == pytest.approx(1.0 + slope * 60, abs=0.02)
    assert figures["trip_near_mv"] == pytest.approx(1.0 + slope * 15, abs=0.02)
    assert figures["trip_shift_mv"] == pytest.approx(slope * 45, abs=0.03)


def test_history_trips_below_the_tap(tmp_path):
    figures = run(stand_in(-4.0, 0.0, pedestal=-3e-3), tmp_path)
    assert figures["trip_far_mv"] == pytest.approx(-4.0, abs=0.02)
    assert figures["trip_shift_mv"] == pytest.approx(0.0, abs=0.03)


def test_history_prints_nothing_for_a_swapped_output(tmp_path):
    figures = run(stand_in(1.0, 0.0, q1="{(held_level > threshold) ? 0 : vdd}"), tmp_path)
    assert "trip_far_mv" not in figures
    assert "trip_shift_mv" not in figures


def test_history_prints_no_shift_without_a_decision(tmp_path):
    # q1 stays at mid-rail after the near approach
    q1 = "{(approach < 30m) ? vdd/2 : ((held_level > threshold) ? vdd : 0)}"
    figures = run(stand_in(1.0, 0.0, q1=q1), tmp_path)
    assert "trip_far_mv" in figures
    assert "trip_near_mv" not in figures
    assert "trip_shift_mv" not in figures
