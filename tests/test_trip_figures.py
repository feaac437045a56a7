import numpy as np
import pytest

from rimtrip import bench, trip_figures

TAPS = bench.TAPS


def test_endpoint_correction_of_a_scaled_ladder():
    trips = 0.5 + 2.0 * (TAPS - 0.52)
    assert trip_figures.endpoint_corrected(trips) == pytest.approx(np.arange(1, 32))
    with pytest.raises(ValueError):
        trip_figures.endpoint_corrected(TAPS[::-1])
    with pytest.raises(ValueError):
        trip_figures.endpoint_corrected([0.6])


def test_trip_errors_of_one_moved_trip():
    solved = np.arange(1.0, 32.0)
    solved[10] += 0.31
    rms, worst = trip_figures.trip_errors(solved, TAPS)
    assert worst == pytest.approx(0.31)
    assert rms == pytest.approx(0.31 / np.sqrt(31))
    # the same error below
    solved[10] -= 0.62
    assert trip_figures.trip_errors(solved, TAPS)[1] == pytest.approx(0.31)
    with pytest.raises(ValueError):
        trip_figures.trip_errors(solved[:30], TAPS)


def test_plain_reading_of_a_straight_and_a_bowed_ramp():
    # a straight ramp of 16 samples a code reads right
    straight = np.full(32, 16)
    assert trip_figures.plain_reading_lsb(straight) == pytest.approx(np.arange(1, 32))
    assert trip_figures.plain_worst_lsb(straight, TAPS) == pytest.approx(0, abs=1e-12)

    # twice as long in the upper half: the upper trips read low by the bow
    bowed = np.array([16] * 16 + [32] * 16)
    reading = trip_figures.plain_reading_lsb(bowed)
    assert reading[0] == pytest.approx(1) and reading[-1] == pytest.approx(31)
    assert trip_figures.plain_worst_lsb(bowed, TAPS) == pytest.approx(np.max(np.abs(reading - np.arange(1, 32))))
    assert trip_figures.plain_worst_lsb(bowed, TAPS) > 4
    with pytest.raises(ValueError):
        trip_figures.plain_reading_lsb(np.zeros(32))


def test_crossing_times_count_from_the_top():
    histogram = np.zeros(32)
    histogram[31] = 5
    histogram[0] = 7
    times = trip_figures.crossing_times(histogram, ramps=1)
    assert times[-1] == 5 and times[0] == 5
    histogram[30] = 3
    times = trip_figures.crossing_times(histogram, ramps=2)
    assert times[-1] == 2.5 and times[-2] == 4.0


def test_curve_alpha_in_the_trips_own_unit():
    plain = 1.06 - 4e-3 * np.arange(140)
    shifted = plain + 0.030
    assert trip_figures.curve_alpha_lsb(plain, shifted, TAPS) == pytest.approx(2.0)
    # trips twice as far apart halve the shift in their unit
    assert trip_figures.curve_alpha_lsb(plain, shifted, 0.52 + 2 * (TAPS - 0.52)) == pytest.approx(1.0)
    assert trip_figures.curve_alpha_lsb(shifted, plain, TAPS) == pytest.approx(-2.0)


def test_code_differences_both_ways():
    transistors = np.array([31, 30, 29, 28, 27])
    assert trip_figures.code_differences(transistors, transistors) == (0, 0)
    model = np.array([31, 29, 29, 28, 25])
    assert trip_figures.code_differences(model, transistors) == (2, 2)
    assert trip_figures.code_differences(transistors, model) == (2, 2)
    with pytest.raises(ValueError):
        trip_figures.code_differences(model[:4], transistors)
    with pytest.raises(ValueError):
        trip_figures.code_differences([], [])


def test_static_linearity_of_one_wide_code():
    # trips 16 to 30 lie 0.3 LSB high: code 15 is wide, code 30 narrow, the ends stay put
    trips = TAPS.copy()
    trips[15:30] += 0.3 * bench.LSB
    dnl, inl = trip_figures.static_linearity(trips)
    assert len(dnl) == 30 and len(inl) == 31
    assert dnl[14] == pytest.approx(0.3)
    assert dnl[29] == pytest.approx(-0.3)
    assert dnl[0] == pytest.approx(0, abs=1e-9)
    assert inl[15:30] == pytest.approx(np.full(15, 0.3))
    assert inl[0] == pytest.approx(0) and inl[30] == pytest.approx(0)
