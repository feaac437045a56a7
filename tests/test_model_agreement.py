import numpy as np
import pytest

from rimtrip import bench, model, trip_figures


def fast_ramp():
    # 128 samples for 32 LSB, from above the ladder to below it
    return 1.04 - (bench.LSB / 4) * np.arange(150)


def test_codes_of_the_same_trips_agree(tmp_path):
    held = fast_ramp()
    trips = bench.TAPS - 0.009
    codes = model.codes(trips, held, tmp_path)
    expected = np.array([np.count_nonzero(level > trips) for level in held])
    assert trip_figures.code_differences(codes, expected) == (0, 0)


@pytest.mark.parametrize("shift", [1e-3, -1e-3])
def test_trips_moved_by_1_mv_change_about_8_samples(tmp_path, shift):
    # Each trip moves by 1 mV of the 3.75 mV between samples, so with trips at random places
    # between the samples about 31 / 3.75 samples change.
    held = fast_ramp()
    trips = bench.TAPS - 0.009 + np.random.default_rng(3).uniform(-5e-3, 5e-3, 31)
    count, largest = trip_figures.code_differences(model.codes(trips + shift, held, tmp_path / "moved"),
                                                   model.codes(trips, held, tmp_path / "swept"))
    assert 4 <= count <= 13
    assert largest == 1
