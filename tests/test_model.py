import numpy as np
import pytest

from rimtrip import model

LSB = 0.015
TRIPS = 0.52 + LSB * np.arange(1, 32)
STEP = LSB / 8


def straight_ramp(start=1.05, step=STEP, length=600):
    # half a step off the trips, so that no sample lands on one
    return start - step * (np.arange(length) + 0.5)


# self-test histograms

def test_straight_ramp_one_pair(tmp_path):
    plain = straight_ramp()
    result = model.histograms(TRIPS, plain, plain + 2 * LSB, tmp_path, pairs=1)
    assert result["pairs"] == 1 and not result["truncated"]

    # the window opens at sample 7 after release (8 edges from the release edge), 1.05 V
    # is 4.33 LSB above trip 31, and code 0 closes the window after eight samples
    expected = np.full(32, 8)
    expected[31] = 28
    assert list(result["plain"]) == list(expected)
    expected[31] = 28 + 16
    assert list(result["shifted"]) == list(expected)


def test_sixteen_pairs_and_curve_order(tmp_path):
    # four samples a code, and the shifted curve 1 LSB higher reaches trip 31 four samples later
    plain = straight_ramp(step=2 * STEP)
    result = model.histograms(TRIPS, plain, plain + LSB, tmp_path, pairs=16)
    assert result["pairs"] == 16
    assert list(result["plain"][1:31]) == [64] * 30
    assert result["plain"][0] == 16 * 8
    assert result["plain"][31] == 16 * 10
    assert result["shifted"][31] == 16 * 14


def test_window_time_out(tmp_path):
    flat = np.full(400, TRIPS[4] + LSB / 2)
    result = model.histograms(TRIPS, flat, flat, tmp_path, pairs=1, fast=True)
    assert result["truncated"]
    assert result["plain"][5] == 384 - 8 and result["plain"].sum() == 384 - 8


def test_curve_extended_at_its_last_slope(tmp_path):
    # 200 samples reach 0.675 V, and the rest follows at the same slope
    plain = straight_ramp(length=200)
    result = model.histograms(TRIPS, plain, plain + 2 * LSB, tmp_path, pairs=1)
    assert list(result["plain"][1:31]) == [8] * 30
    assert result["shifted"][31] == 44


def test_histograms_refuse_bad_inputs(tmp_path):
    plain = straight_ramp()
    with pytest.raises(ValueError):
        model.histograms(TRIPS[:30], plain, plain, tmp_path, pairs=1)
    with pytest.raises(ValueError):
        model.histograms(TRIPS, np.append(plain, np.nan), plain, tmp_path, pairs=1)
    with pytest.raises(ValueError):
        model.histograms(TRIPS, plain, plain, tmp_path, pairs=4)


# conversion

def test_codes_aligned(tmp_path):
    wanted = np.array([3, 17, 0, 31, 9, 10, 22, 1, 30, 16])
    held = 0.52 + LSB * (wanted + 0.5)
    assert list(model.codes(TRIPS, held, tmp_path)) == list(wanted)


def test_codes_bubble(tmp_path):
    # trip 12 above trip 13 leaves a bubble between them, which the ones count takes
    trips = TRIPS.copy()
    trips[11], trips[12] = TRIPS[12] + LSB / 4, TRIPS[11] - LSB / 4
    held = [TRIPS[11] + LSB / 2, TRIPS[5] - LSB / 2]
    assert list(model.codes(trips, held, tmp_path)) == [12, 5]


# noise

def noisy_codes(folder, seed, sigma=5.0, count=2000):
    held = np.full(count, TRIPS[9] + 0.005)
    return model.codes(TRIPS, held, folder, noise_mv=sigma, seed=seed)


def test_noise_repeats_with_its_seed(tmp_path):
    first = noisy_codes(tmp_path, seed=3)
    assert np.array_equal(first, noisy_codes(tmp_path, seed=3))
    assert not np.array_equal(first, noisy_codes(tmp_path, seed=4))


def test_noise_sigma_in_millivolts(tmp_path):
    # 1 sigma above trip 10 and 2 sigma below trip 11: code 10 or more in 84.5 % of samples,
    # 74 % at twice the sigma and 97.7 % at half of it
    share = np.mean(noisy_codes(tmp_path, seed=5) >= 10)
    assert share == pytest.approx(0.845, abs=0.03)


# yield free of missing codes

def test_yield_without_mismatch():
    assert model.yield_free_of_missing_codes(TRIPS, 0.0, 0.0, 50, 1) == (50, 50)


def test_yield_with_huge_mismatch():
    good, samples = model.yield_free_of_missing_codes(TRIPS, 200.0, 0.0, 200, 1)
    assert samples == 200 and good <= 2
    good, _ = model.yield_free_of_missing_codes(TRIPS, 0.0, 5.0, 200, 1)
    assert good <= 2


def test_yield_of_one_close_pair():
    # trips 15 and 16 1 mV apart: the pair stays in order with probability
    # Phi(1 / (1.414 * 1)) = 0.760, and every other pair nearly always
    trips = TRIPS.copy()
    trips[15] = trips[14] + 0.001
    trips[16:] += 0.003
    good, samples = model.yield_free_of_missing_codes(trips, 1.0, 0.0, 2000, 7)
    assert good / samples == pytest.approx(0.760, abs=0.03)


def test_yield_of_reversed_trips():
    trips = TRIPS.copy()
    trips[20], trips[21] = trips[21], trips[20]
    assert model.yield_free_of_missing_codes(trips, 0.0, 0.0, 10, 1) == (0, 10)


def test_yield_ladder_only(tmp_path):
    # the ladder alone moves every tap by a share of the span: a relative sigma of 1e-3
    # keeps the taps 15 mV apart, 0.2 does not
    assert model.yield_free_of_missing_codes(TRIPS, 0.0, 1e-3, 100, 2, folder=tmp_path) == (100, 100)
    good, _ = model.yield_free_of_missing_codes(TRIPS, 0.0, 1.0, 100, 2, folder=tmp_path)
    assert good < 50


# missing or garbled inputs

@pytest.mark.parametrize("content", ["", "0.5 0.6 abc\n", "1.0\n" * 30, "1.0\n" * 32, "0.53,0.54\n"])
def test_garbled_trip_file(tmp_path, content):
    image = model.compiled("rimtrip_yield_run", tmp_path)
    bad = tmp_path / "bad.txt"
    bad.write_text(content)
    with pytest.raises(RuntimeError, match="garbled"):
        model.simulate(image, [f"+trips={bad}", "+offset_mv=1", "+ladder_sigma=0", "+samples=1",
                               "+seed=1", "+refp=1", "+refn=0.52"], tmp_path)


def test_missing_trip_file(tmp_path):
    image = model.compiled("rimtrip_model_run", tmp_path)
    with pytest.raises(RuntimeError, match="cannot open"):
        model.simulate(image, ["+mode=convert", f"+trips={tmp_path / 'none.txt'}", "+held=none"],
                       tmp_path)


@pytest.mark.parametrize("content", [None, "1.0\n", "1.0\n0.9\n0.8x\n", "nothing\n"])
def test_bad_curve_file(tmp_path, content):
    image = model.compiled("rimtrip_model_run", tmp_path)
    trips = model.write_values(tmp_path / "trips.txt", TRIPS, "trips")
    good = model.write_values(tmp_path / "good.txt", straight_ramp(), "curve")
    bad = tmp_path / "bad.txt"
    if content is not None:
        bad.write_text(content)
    with pytest.raises(RuntimeError, match="ramp curve"):
        model.simulate(image, ["+mode=selftest", f"+trips={trips}", f"+plain={good}",
                               f"+shifted={bad}", "+pairs=1"], tmp_path)


def test_garbled_output_is_refused():
    with pytest.raises(RuntimeError, match="not understood"):
        model.parse_fields(["pairs 1", "pairs one"], {"pairs": r"pairs (\d+)"})


# build

def test_without_iverilog(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    monkeypatch.setattr(model, "_compiled", {})
    with pytest.raises(RuntimeError, match="not installed"):
        model.histograms(TRIPS, straight_ramp(), straight_ramp(), tmp_path, pairs=1)


def test_broken_source(tmp_path):
    broken = tmp_path / "broken.sv"
    broken.write_text(model.FRONT_END.read_text().replace("endmodule", "", 1))
    stale = tmp_path / "build" / "rimtrip_model_run.vvp"
    stale.parent.mkdir()
    stale.write_text("stale")
    with pytest.raises(RuntimeError, match="iverilog failed"):
        model.compile_top("rimtrip_model_run", [model.PACKAGE, broken, model.MODEL / "rimtrip_model_run.sv",
                                                *model.cosim.logic_sources()], tmp_path / "build")
    assert not stale.exists()
