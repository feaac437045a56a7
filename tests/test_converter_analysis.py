import numpy as np
import pytest

from rimtrip import bench, converter

VDD = 1.2
PERIOD = 5e-9


class Corner:
    vdd = VDD
    fclk = 1 / PERIOD
    refp = 1.0
    refn = 0.52


def synthetic_run(plain_hist, shifted_hist, reversal_at=None, tilt=0.0):
    """Waveforms as the converter deck saves them, for two ramps of 4 mV a sample."""
    step = 0.05e-9
    releases = [40 * PERIOD, 280 * PERIOD]
    ends = [240 * PERIOD, 480 * PERIOD]
    read_start = 500 * PERIOD
    time = np.arange(0, read_start + 70e-9, step)
    half = VDD / 2

    phase = (time / PERIOD) % 1
    phc = np.where(phase > 0.55, VDD, 0.0)
    reset = np.full_like(time, VDD)
    for release, end in zip(releases, ends):
        reset[(time >= release) & (time < end)] = 0
    busy = np.where(time < 490 * PERIOD, VDD, 0.0)

    held = np.full_like(time, 1.1)
    for index, release in enumerate(releases):
        inside = (time >= release) & (time < ends[index])
        level = 1.1 - 4e-3 * (time[inside] - release) / PERIOD
        if index == 1:
            level = level + 0.030 + tilt * (level - 0.52) / 0.48
        held[inside] = level
    # codes lag their samples as the registered logic output does
    delayed = np.interp(time - converter.CODE_LATENCY * PERIOD, time, held)
    code = np.clip(np.searchsorted(bench.TAPS, delayed), 0, 31)
    if reversal_at is not None:
        start = releases[0] + (reversal_at + converter.CODE_LATENCY) * PERIOD
        bump = (time > start) & (time < start + PERIOD)
        code[bump] = np.minimum(code[bump] + 3, 31)

    histogram = np.concatenate([plain_hist, shifted_hist])
    address = np.clip(((time - read_start) / converter.READ_STEP).astype(int), 0, 63)
    word = np.where(time >= read_start, histogram[address], 0)

    columns = [held, phc, reset, busy]
    columns += [np.where((code >> bit) & 1, VDD, 0.0) for bit in range(5)]
    columns += [np.where((word >> bit) & 1, VDD, 0.0) for bit in range(16)]
    columns += [np.full_like(time, -1e-3), np.full_like(time, -0.3e-3), np.full_like(time, 0.3e-3)]
    return time, np.column_stack(columns), read_start


def histograms():
    plain = np.full(32, 4)
    plain[31], plain[0] = 20, 8
    shifted = np.full(32, 4)
    shifted[31], shifted[0] = 28, 8
    return plain, shifted


def test_known_run():
    plain, shifted = histograms()
    time, columns, read_start = synthetic_run(plain, shifted)
    figures, read_plain, read_shifted, ramps = converter.analyse(time, columns, Corner, read_start)
    assert list(read_plain) == list(plain)
    assert list(read_shifted) == list(shifted)
    assert figures["codes_seen"] == 32
    assert figures["reversals"] == 0
    assert figures["shift_flatness_lsb"] == pytest.approx(0, abs=0.01)
    assert figures["alpha_held_lsb"] == pytest.approx(2.0, rel=1e-3)
    assert figures["span_samples"] == pytest.approx(4 * 30 * 32 / 30)
    # 1.2 V x 1 mA + 1.0 V x 0.3 mA - 0.52 V x 0.3 mA
    assert figures["power_mw"] == pytest.approx(1.2 + 0.3 - 0.156, rel=1e-6)


def test_missing_code_and_reversal():
    plain, shifted = histograms()
    shifted[17] = 0
    time, columns, read_start = synthetic_run(plain, shifted, reversal_at=100)
    figures, *_ = converter.analyse(time, columns, Corner, read_start)
    assert figures["codes_seen"] == 31
    assert figures["reversals"] == 1
    # the least of the two ramps, in either order
    time, columns, read_start = synthetic_run(shifted, plain)
    figures, *_ = converter.analyse(time, columns, Corner, read_start)
    assert figures["codes_seen"] == 31


def test_tilted_shift():
    plain, shifted = histograms()
    time, columns, read_start = synthetic_run(plain, shifted, tilt=0.003)
    figures, *_ = converter.analyse(time, columns, Corner, read_start)
    assert figures["shift_flatness_lsb"] == pytest.approx(0.003 * 0.44 / 0.48 / bench.LSB, rel=0.05)


def test_run_still_busy_fails():
    plain, shifted = histograms()
    time, columns, read_start = synthetic_run(plain, shifted)
    columns[:, 3] = VDD
    with pytest.raises(RuntimeError):
        converter.analyse(time, columns, Corner, read_start)


def test_missing_release_fails():
    plain, shifted = histograms()
    time, columns, read_start = synthetic_run(plain, shifted)
    columns[:, 2] = VDD
    with pytest.raises(RuntimeError):
        converter.analyse(time, columns, Corner, read_start)
