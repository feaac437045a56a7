"""The measurements of the testbench decks, run on circuits with known answers.

Each test keeps a deck's .control section as it is and puts a small circuit of ideal
elements in place of the design, so the figures it prints can be checked exactly.
"""

from pathlib import Path

import numpy as np
import pytest

from rimtrip.deck import parse_figures
from rimtrip.spice import run_ngspice

BENCHES = Path(__file__).resolve().parent.parent / "benches"


def control(deck):
    text = (BENCHES / deck).read_text()
    return text[text.index(".control"):]


def run(deck, circuit, tmp_path):
    log = run_ngspice("measure test\n" + circuit + "\n" + control(deck), tmp_path)
    return parse_figures(log)


# held and ramp as ideal capacitors, or held as a reverse-biased junction, whose capacitance
# cj0 / sqrt(1 + v / 0.7) falls with the level
def heldcap_circuit(held_f, ramp_f, junction=False):
    lines = ["vheld held 0 dc 0.52 ac 1", "vramp ramp 0 dc 0.52 ac 1", f"cramp ramp 0 {ramp_f}"]
    if junction:
        lines += [f".model junction d is=1e-30 cjo={held_f} vj=0.7 m=0.5", "dheld 0 held junction"]
    else:
        lines.append(f"cheld held 0 {held_f}")
    return "\n".join(lines)


def test_heldcap_reads_fixed_capacitors(tmp_path):
    figures = run("heldcap.sp", heldcap_circuit(1e-12, 20e-12), tmp_path)
    assert figures["held_low_ff"] == pytest.approx(1000, rel=1e-3)
    assert figures["held_high_ff"] == pytest.approx(1000, rel=1e-3)
    assert figures["total_pf"] == pytest.approx(21.0, rel=1e-3)
    assert abs(figures["swing_percent"]) < 1e-3


def test_heldcap_swing_of_a_junction(tmp_path):
    levels = 0.52 + 0.04 * np.arange(13)
    held = 1e-12 / np.sqrt(1 + levels / 0.7)
    expected = (held.max() - held.min()) / np.mean(held + 20e-12) * 100
    figures = run("heldcap.sp", heldcap_circuit(1e-12, 20e-12, junction=True), tmp_path)
    assert figures["held_low_ff"] == pytest.approx(held[0] * 1e15, rel=1e-3)
    assert figures["held_high_ff"] == pytest.approx(held[-1] * 1e15, rel=1e-3)
    assert figures["swing_percent"] == pytest.approx(expected, rel=1e-3)


def test_heldcap_prints_no_swing_without_a_held_load(tmp_path):
    circuit = "vheld held 0 dc 0.52 ac 1\nrheld held 0 1k\nvramp ramp 0 dc 0.52 ac 1\ncramp ramp 0 20p"
    figures = run("heldcap.sp", circuit, tmp_path)
    assert "swing_percent" not in figures


# vbst as a source of known shape; the deck's parameters as the sign-off header gives them
def startup_circuit(points):
    pwl = " ".join(f"{time} {value}" for time, value in points)
    return "\n".join([".param vdd=1.2 fclk=200e6", ".csparam period={1/fclk}", ".csparam clock_start=100n",
                      ".csparam vdd={vdd}", f"vvbst xdut.vbst 0 pwl({pwl})", "rload xdut.vbst 0 1meg"])


def test_startup_settles_where_the_rise_ends(tmp_path):
    # a straight rise from 0 to 2.4 V ending at 600 ns enters the 5 % band at 575 ns
    figures = run("startup.sp", startup_circuit([(0, 0), (100e-9, 0), (600e-9, 2.4)]), tmp_path)
    assert figures["settle_ns"] == pytest.approx(475, abs=1)
    assert figures["vbst_final_v"] == pytest.approx(2.4, rel=1e-3)


def test_startup_counts_an_overshoot(tmp_path):
    points = [(0, 0), (200e-9, 3.0), (700e-9, 2.4)]
    figures = run("startup.sp", startup_circuit(points), tmp_path)
    # 3.0 V falls back into the band (2.52 V) at 200 + 500 * 0.48 / 0.6 = 600 ns
    assert figures["settle_ns"] == pytest.approx(500, abs=1)


@pytest.mark.parametrize("points", [
    [(0, 0), (100e-9, 0), (1.5e-6, 2.4)],
    [(0, 0), (100e-9, 0), (300e-9, 1.3)],
])
def test_startup_prints_nothing_for_a_pump_that_has_not_settled(points, tmp_path):
    figures = run("startup.sp", startup_circuit(points), tmp_path)
    assert "settle_ns" not in figures
    assert "vbst_final_v" in figures



# the step deck's clocks and eq as ideal pulses and q1 as a level of known value at each falling edge of
# clk; everything else it reads sits still
def step_circuit(levels, tmp_period=5e-9):
    points = ["0 0"]
    for index, level in enumerate(levels):
        fall = (index + 1) * tmp_period
        value = 1.2 if level else 0.0
        points += [f"{fall - 1e-9} {value}", f"{fall + 1e-9} {value}"]
    return "\n".join([
        ".param vdd=1.2 fclk=200e6 refp=1.0 refn=0.52", ".param period={1/fclk}",
        ".param nominal={refn+(refp-refn)/32}", ".param shift=0 lead=0 calibrate=1",
        ".csparam half={vdd/2}", ".csparam period={1/fclk}", ".csparam nominal={refn+(refp-refn)/32}",
        "vclk clk 0 pulse(0 1.2 2.5n 50p 50p 2.45n 5n)",
        "vphc phc 0 pulse(0 1.2 5.1n 50p 50p 1.4n 5n)",
        "vtrk trk 0 pulse(1.2 0 4.0n 50p 50p 1.6n 5n)",
        "veq eq 0 pulse(0 1.2 1.6n 50p 50p 0.7n 5n)",
        f"vq q1 0 pwl({' '.join(points)})",
        "vin input_source 0 0.6", "vheld held 0 0.6", "vtap xdut.tap1 0 0.535",
        "vprep xdut.xcomp1.pre_p 0 1.0", "vpren xdut.xcomp1.pre_n 0 1.0"])


EXPECTED = [1, 1, 0, 0, 1, 1, 0, 0, 1, 1, 0, 0, 1]


@pytest.mark.parametrize("levels, errors", [
    (EXPECTED, 0),
    ([1] * 13, 6),
    ([1 - level for level in EXPECTED], 13),
    (EXPECTED[:2] + [1] + EXPECTED[3:], 1),
])
def test_step_counts_wrong_decisions(levels, errors, tmp_path):
    figures = run("step.sp", step_circuit(levels), tmp_path)
    assert figures["step_decisions"] == 13
    assert figures["step_errors"] == errors


def test_step_counts_a_decision_at_mid_rail_as_wrong(tmp_path):
    circuit = step_circuit(EXPECTED).replace("vq q1 0 pwl(", "vq q1 0 0.6\n* pwl(")
    figures = run("step.sp", circuit, tmp_path)
    assert figures["step_errors"] == 13


@pytest.mark.parametrize("held, expected", [(0.6032, 3.2), (0.5955, 4.5)])
def test_step_held_track_is_the_largest_distance_either_way(held, expected, tmp_path):
    circuit = step_circuit(EXPECTED).replace("vheld held 0 0.6", f"vheld held 0 {held}")
    figures = run("step.sp", circuit, tmp_path)
    assert figures["held_track_mv"] == pytest.approx(expected, abs=0.01)
    assert figures["held_track_down_mv"] == pytest.approx((held - 0.6) * 1000, abs=0.01)


# the decision deck's clocks as ideal pulses (phc 1.0 ns after clk, eq 0.3 ns after phc falls and
# 0.8 ns wide), held 5 mV below the input, and comparator 1 as an ideal one that samples held at
# phc's rise against 0.545 V and charges q1 through a switch of known resistance while phc is high
def decision_circuit(rise_ohm=800, fall_ohm=800, hysteresis=0.0, threshold=0.545):
    deck = (BENCHES / "decision.sp").read_text().splitlines()
    params = [line for line in deck if line.startswith((".param", ".csparam"))]
    start = next(index for index, line in enumerate(deck) if line.startswith("vinput"))
    end = start + 1
    while deck[end].startswith("+"):
        end += 1
    return "\n".join([
        ".param vdd=1.2 fclk=200e6 refp=1.0 refn=0.52", *params, *deck[start:end],
        "vclock clock_pin 0 pulse(0 1.2 2.5n 50p 50p 2.45n 5n)",
        "vphc phc 0 pulse(0 1.2 3.5n 50p 50p 2.0n 5n)",
        "veq eq 0 pulse(0 1.2 5.85n 50p 50p 0.75n 5n)",
        "vtap xdut.tap1 0 0.54",
        "eheld held pedestal input_source 0 1", "vpedestal pedestal 0 -5m",
        "vsupply vdd 0 1.2", "rload vdd 0 12k",
        "bopen open 0 v = 1.2 - v(phc)",
        "strack held sample open 0 track", "csample sample 0 1p",
        f"bcompare raw 0 v = v(sample) > {threshold} + {hysteresis} * (v(q1) > 0.6 ? -1 : 1) ? 1.2 : 0",
        "brise rise_on 0 v = (v(phc) > 0.6) * (v(raw) > 0.6)",
        "bfall fall_on 0 v = (v(phc) > 0.6) * (v(raw) < 0.6)",
        "srise raw q1 rise_on 0 rising", "sfall raw q1 fall_on 0 falling", "cq q1 0 0.5p",
        ".model track sw vt=0.6 vh=0 ron=1 roff=1e12",
        f".model rising sw vt=0.5 vh=0 ron={rise_ohm} roff=1e12",
        f".model falling sw vt=0.5 vh=0 ron={fall_ohm} roff=1e12",
        ".ic v(q1)=0"])


def test_decision_of_an_ideal_comparator(tmp_path):
    figures = run("decision.sp", decision_circuit(), tmp_path)
    settle = 800 * 0.5e-12 * np.log(2) * 1e9
    assert figures["decision_errors"] == 0
    assert figures["decision_samples"] == 20
    assert figures["balance_mv"] == pytest.approx(5.0, abs=0.3)
    assert figures["overdrive_high_mv"] == pytest.approx(10.0, abs=0.3)
    assert figures["overdrive_low_mv"] == pytest.approx(10.0, abs=0.3)
    assert figures["decision_ns"] == pytest.approx(settle, rel=0.02)
    assert figures["decision_min_ns"] == pytest.approx(settle, rel=0.02)
    assert figures["capture_margin_ns"] == pytest.approx(1.5 - settle, rel=0.02)
    assert figures["phc_delay_ns"] == pytest.approx(1.0, abs=0.01)
    assert figures["eq_width_ns"] == pytest.approx(0.8, abs=0.01)
    assert figures["eq_after_phc_ns"] == pytest.approx(0.3, abs=0.01)
    assert figures["eq_peak_percent"] == pytest.approx(100, abs=0.5)
    # 0.1 mA over two cycles at 1.2 V, over eight decisions
    assert figures["comparator_fj"] == pytest.approx(150, rel=0.01)


@pytest.mark.parametrize("rise_ohm, fall_ohm", [(400, 800), (800, 400)])
def test_decision_is_the_slower_edge_either_way(rise_ohm, fall_ohm, tmp_path):
    figures = run("decision.sp", decision_circuit(rise_ohm, fall_ohm), tmp_path)
    slow = 800 * 0.5e-12 * np.log(2) * 1e9
    assert figures["decision_errors"] == 0
    assert figures["decision_ns"] == pytest.approx(slow, rel=0.02)
    assert figures["capture_margin_ns"] == pytest.approx(1.5 - slow, rel=0.02)


def test_decision_counts_a_comparator_that_keeps_its_last_decision(tmp_path):
    # 15 mV of hysteresis: once high, every sample 10 mV below the balance point stays high
    figures = run("decision.sp", decision_circuit(hysteresis=0.015, threshold=0.53), tmp_path)
    assert figures["balance_mv"] == pytest.approx(5.0, abs=0.3)
    assert figures["decision_errors"] == 10


def test_decision_counts_a_late_decision_as_wrong(tmp_path):
    # q1 not at a rail as phc falls after each change of sign: 14 of the 20 samples
    figures = run("decision.sp", decision_circuit(4000, 4000), tmp_path)
    assert figures["decision_errors"] == 14


def test_decision_fails_without_a_balance_point(tmp_path):
    with pytest.raises(RuntimeError):
        run("decision.sp", decision_circuit(threshold=0.7), tmp_path)


# the offset deck's input line and parameters, phc as an ideal pulse, held the input plus a pedestal,
# and comparator 1 as an ideal one that is high while held lies above its threshold
def offset_circuit(threshold, pedestal=-5e-3, tap=0.54):
    deck = (BENCHES / "offset.sp").read_text().splitlines()
    params = [line for line in deck if line.startswith((".param", ".csparam"))]
    source = [line for line in deck if line.startswith("vinput")]
    return "\n".join([
        ".param vdd=1.2 fclk=200e6 refp=1.0 refn=0.52", *params, *source,
        "vphc phc 0 pulse(0 1.2 3.5n 50p 50p 2.0n 5n)",
        f"vtap xdut.tap1 0 {tap}",
        "eheld held pedestal input_source 0 1", f"vpedestal pedestal 0 {pedestal}",
        f"bcompare q1 0 v = v(held) > {threshold} ? 1.2 : 0"])


@pytest.mark.parametrize("threshold, expected", [(0.545, 5.0), (0.532, -8.0)])
def test_offset_is_the_trip_of_held_minus_the_tap(threshold, expected, tmp_path):
    figures = run("offset.sp", offset_circuit(threshold), tmp_path)
    assert figures["offset_mv"] == pytest.approx(expected, abs=0.25)


def test_offset_is_read_on_held_not_on_the_source(tmp_path):
    figures = run("offset.sp", offset_circuit(0.545, pedestal=-12e-3), tmp_path)
    assert figures["offset_mv"] == pytest.approx(5.0, abs=0.25)


def test_offset_fails_without_a_trip_in_the_search(tmp_path):
    with pytest.raises(RuntimeError):
        run("offset.sp", offset_circuit(0.58), tmp_path)
