import numpy as np
import pytest

from rimtrip import bench, ladder_mismatch, noise, trip_sweep
from rimtrip.spice import run_ngspice

PERIOD = 5e-9
VDD = 1.2
# held-node trips of two ideal comparators, a few mV below taps 1 and 2
THRESHOLDS = (0.52713, 0.54347)


def bisection_deck(thresholds, sense=">"):
    lines = ["bisection of two ideal comparators",
             "vin vin 0 dc 0.53",
             "rin vin held 100",
             f"vphc phc 0 pulse(0 {VDD} {PERIOD / 2 + 0.3e-9} 50p 50p {PERIOD / 2 - 50e-12} {PERIOD})"]
    for position, threshold in enumerate(thresholds, 1):
        lines.append(f"bq{position} q{position} 0 v = (v(held) {sense} {threshold}) ? {VDD} : 0")
    lines += trip_sweep.bisection((1, 2), VDD, PERIOD, 0.00375, "held", "phc", ["q1", "q2"])
    return "\n".join(lines) + "\n"


def test_bisection_finds_known_trips(tmp_path):
    log = run_ngspice(bisection_deck(THRESHOLDS), tmp_path)
    trips = trip_sweep.parse_trips(log, (1, 2))
    assert trips == pytest.approx(THRESHOLDS, abs=0.05e-3)


def test_bisection_with_the_sense_swapped_does_not_bracket(tmp_path):
    log = run_ngspice(bisection_deck(THRESHOLDS, sense="<"), tmp_path)
    with pytest.raises(RuntimeError, match="did not bracket"):
        trip_sweep.parse_trips(log, (1, 2))


def test_trips_out_of_the_search_range_are_refused(tmp_path):
    log = run_ngspice(bisection_deck((THRESHOLDS[0], 0.60)), tmp_path)
    with pytest.raises(RuntimeError, match="tap 2"):
        trip_sweep.parse_trips(log, (1, 2))


def test_parse_trips_needs_every_trip():
    assert trip_sweep.parse_trips("trip0 = 0.531\ntrip1 = 0.546\n", (1, 2)) == [0.531, 0.546]
    assert trip_sweep.parse_trips("trip1 = 0.546\ntrip0 = 0.531\n", (1, 2)) == [0.531, 0.546]
    with pytest.raises(RuntimeError):
        trip_sweep.parse_trips("trip0 = 0.531\n", (1, 2))
    with pytest.raises(ValueError):
        trip_sweep.parse_trips("trip0 = 0.531\ntrip1 = nope\n", (1, 2))


def test_a_trip_outside_the_levels_tried_is_refused():
    # tap 29 lies at 0.955 V and its search at 0.951 V +-12.8 mV; held read 67 mV under its level
    # in a first trial left a trip of 0.9167 V in the CI run of 84f195e
    with pytest.raises(RuntimeError, match="tap 29 lies -34.3 mV"):
        trip_sweep.parse_trips("trip0 = 0.916676\ntrip1 = 0.9634\ntrip2 = 0.9781\n", (29, 30, 31))
    with pytest.raises(RuntimeError, match="tap 2 lies"):
        trip_sweep.parse_trips("trip0 = 0.531\ntrip1 = 0.5660\n", (1, 2))
    # 17.7 mV above the centre of tap 1 is still within the levels tried and the settling margin
    assert trip_sweep.parse_trips("trip0 = 0.5487\ntrip1 = 0.546\n", (1, 2)) == [0.5487, 0.546]


def test_collect_orders_the_groups():
    groups = [(1, 2), (3,)]
    results = [("trip0 = 0.531\ntrip1 = 0.546\n", 60.0), ("trip0 = 0.561\n", 30.0)]
    with pytest.raises(RuntimeError, match="31"):
        trip_sweep.collect(results, groups, log=lambda text: None)
    with pytest.raises(RuntimeError):
        trip_sweep.collect(results[:1], groups, log=lambda text: None)


def test_input_noise_of_a_known_log():
    log = "gain_dc = 3.0\nsomething else\nonoise_total = 2.1e-3\n"
    assert noise.input_noise_mv(log) == pytest.approx(0.7)
    # a gain of 1.5 doubles it
    assert noise.input_noise_mv("gain_dc = 1.5\nonoise_total = 2.1e-3\n") == pytest.approx(1.4)


@pytest.mark.parametrize("log", ["gain_dc = 3.0\n", "onoise_total = 2.1e-3\n", "",
                                 "gain_dc = x\nonoise_total = 2.1e-3\n",
                                 "gain_dc = 0\nonoise_total = 2.1e-3\n"])
def test_input_noise_refuses_a_broken_log(log):
    with pytest.raises(RuntimeError):
        noise.input_noise_mv(log)


def test_ladder_units_from_their_currents():
    units = ladder_mismatch.UNITS
    log = "\n".join(f"current{unit} = {-1.0 / (50.0 + unit)}" for unit in range(units))
    assert ladder_mismatch.resistances(log) == pytest.approx(50.0 + np.arange(units))
    with pytest.raises(RuntimeError):
        ladder_mismatch.resistances("\n".join(log.splitlines()[1:]))


def test_copies_referred_to_the_whole_converter():
    copies = bench.TAPS - 0.009
    # the whole converter finds trip 1 0.6 mV higher than its copy, trip 13 0.6 mV lower and
    # trip 29 1.8 mV lower: each group moves by the difference interpolated at its first tap
    differences = {1: 0.6e-3, 13: -0.6e-3, 29: -1.8e-3}
    assert tuple(differences) == trip_sweep.REFERENCE_TAPS
    through_converter = [copies[tap - 1] + differences[tap] for tap in trip_sweep.REFERENCE_TAPS]
    log = "\n".join(f"trip{position} = {value:.7f}" for position, value in enumerate(through_converter))
    trips = trip_sweep.referred(copies, log, log=lambda text: None)
    expected = {1: 0.6e-3, 5: 0.2e-3, 9: -0.2e-3, 13: -0.6e-3, 17: -0.9e-3, 21: -1.2e-3, 25: -1.5e-3, 29: -1.8e-3}
    for taps in trip_sweep.GROUPS:
        moved = trips[taps[0] - 1:taps[-1]] - copies[taps[0] - 1:taps[-1]]
        assert moved == pytest.approx([expected[taps[0]]] * len(taps), abs=1e-9)
    # a copy sweep that lies above the converter everywhere moves every trip down, not up
    log_below = "\n".join(f"trip{position} = {copies[tap - 1] - 0.3e-3:.7f}"
                           for position, tap in enumerate(trip_sweep.REFERENCE_TAPS))
    assert trip_sweep.referred(copies, log_below, log=lambda text: None) == pytest.approx(copies - 0.3e-3, abs=1e-9)
    with pytest.raises(RuntimeError):
        trip_sweep.referred(copies, "\n".join(log.splitlines()[:-1]), log=lambda text: None)


CORNER = bench.Corner(name="tt_1p20V_27C", vdd=1.2, temp=27, fclk=200e6, refp=1.0, refn=0.52,
                      header=None, netlist=None, workdir=None)


def test_published_copies_reach_the_model_bench(tmp_path):
    converter = tmp_path / "spec" / "converter" / "tt_1p20V_27C"
    model_dir = tmp_path / "spec" / "model" / "tt_1p20V_27C"
    folder = trip_sweep.shared_folder(model_dir)
    assert folder == converter / "sweep"
    # no converter run at this corner: the model bench sweeps its own copies
    assert trip_sweep.wait_for_published(folder, CORNER, sleep=lambda seconds: None) is None
    trip_sweep.announce(folder)
    trips = np.array(bench.TAPS) - 0.004 + np.linspace(0, 1e-3, 31)
    polls = []

    def publish_later(seconds):
        polls.append(seconds)
        if len(polls) == 3:
            trip_sweep.publish(folder, CORNER, trips)

    read = trip_sweep.wait_for_published(folder, CORNER, polls=10, sleep=publish_later)
    assert len(polls) == 3
    assert read == pytest.approx(trips, abs=1e-7)
    # trips of another corner or rate are refused
    other = bench.Corner(name="ss_1p08V_m40C", vdd=1.08, temp=-40, fclk=200e6, refp=1.0, refn=0.52,
                         header=None, netlist=None, workdir=None)
    with pytest.raises(RuntimeError, match="written for"):
        trip_sweep.wait_for_published(folder, other, sleep=lambda seconds: None)


def test_a_failed_withdrawn_or_endless_converter_sweep(tmp_path):
    folder = tmp_path / "sweep"
    trip_sweep.announce(folder)
    with pytest.raises(RuntimeError, match="after 4 checks"):
        trip_sweep.wait_for_published(folder, CORNER, polls=4, sleep=lambda seconds: None)
    # a converter bench that stopped before its sweep: the model bench sweeps its own copies
    trip_sweep.withdraw(folder)
    assert trip_sweep.wait_for_published(folder, CORNER, polls=4, sleep=lambda seconds: None) is None
    # a copy sweep that failed is not run again: the same decks end the same way
    trip_sweep.announce(folder)
    trip_sweep.refuse(folder, "the copy sweep failed: taps 25")
    with pytest.raises(RuntimeError, match="taps 25"):
        trip_sweep.wait_for_published(folder, CORNER, polls=4, sleep=lambda seconds: None)


def test_garbled_published_copies_are_refused(tmp_path):
    folder = tmp_path / "sweep"
    trip_sweep.announce(folder)
    trip_sweep.publish(folder, CORNER, np.array(bench.TAPS))
    path = folder / trip_sweep.COPIES
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[:-1]) + "\n")
    with pytest.raises(RuntimeError, match="31 trip points"):
        trip_sweep.wait_for_published(folder, CORNER, sleep=lambda seconds: None)
    path.write_text("\n".join(lines[:-1] + ["31 nan"]) + "\n")
    with pytest.raises(RuntimeError, match="31 trip points"):
        trip_sweep.wait_for_published(folder, CORNER, sleep=lambda seconds: None)
