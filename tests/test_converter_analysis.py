import numpy as np
import pytest

from rimtrip import bench, converter, cosim

VDD = 1.2
PERIOD = 5e-9


class Corner:
    vdd = VDD
    fclk = 1 / PERIOD
    refp = 1.0
    refn = 0.52


def square(times, levels):
    """A logic record that holds levels[k] from times[k]."""
    return np.asarray(times, dtype=float), np.asarray(levels, dtype=int)


def synthetic_run(histogram, shifted=False, reversal_at=None, tilt=0.0, busy_until=None):
    """Waveforms and logic record of one ramp run as the converter deck saves them.

    The ramp falls 4 mV a sample from 1.1 V after its release at cycle 40, and the
    shifted one lies 30 mV higher, plus tilt times its height in the span.
    """
    step = 0.05e-9
    release, end = 40 * PERIOD, 240 * PERIOD
    read_start = 260 * PERIOD
    time = np.arange(0, read_start + 40e-9, step)

    phase = (time / PERIOD) % 1
    phc = np.where(phase > 0.55, VDD, 0.0)
    reset = np.where((time >= release) & (time < end), 0.0, VDD)

    held = np.full_like(time, 1.1)
    inside = (time >= release) & (time < end)
    level = 1.1 - 4e-3 * (time[inside] - release) / PERIOD
    if shifted:
        level = level + 0.030 + tilt * (level - 0.52) / 0.48
    held[inside] = level

    # codes change as the registered logic output does, CODE_LATENCY after each sample
    edges = np.arange(0.55, 260, 1.0) * PERIOD
    sampled = np.interp(edges, time, held)
    codes = np.clip(np.searchsorted(bench.TAPS, sampled), 0, 31)
    if reversal_at is not None:
        index = np.searchsorted(edges, release) + reversal_at
        codes[index] = min(codes[index] + 3, 31)
    change_times = np.concatenate([[0.0], edges + (converter.CODE_LATENCY - 0.2) * PERIOD])
    logic = {}
    for bit in range(5):
        logic[f"code{bit}_q"] = square(change_times, np.concatenate([[0], (codes >> bit) & 1]))

    busy_fall = end if busy_until is None else busy_until
    logic["busy_q"] = square([0.0, 10 * PERIOD, busy_fall], [0, 1, 0])

    read_times = [0.0] + [read_start + index * converter.READ_STEP + 50e-12 for index in range(32)]
    for bit in range(16):
        words = [0] + [(int(histogram[index]) >> bit) & 1 for index in range(32)]
        logic[f"hist_data{bit}_q"] = square(read_times, words)

    columns = np.column_stack([held, phc, reset, np.full_like(time, -1e-3),
                               np.full_like(time, -0.3e-3), np.full_like(time, 0.3e-3)])
    return time, columns, logic, read_start


def histograms():
    plain = np.full(32, 4)
    plain[31], plain[0] = 20, 8
    shifted = np.full(32, 4)
    shifted[31], shifted[0] = 28, 8
    return plain, shifted


def analysed(histogram, **options):
    time, columns, logic, read_start = synthetic_run(histogram, **options)
    return converter.analyse_ramp(time, columns, logic, Corner, read_start)


def test_known_pair():
    plain, shifted = histograms()
    ramps = analysed(plain), analysed(shifted, shifted=True)
    assert list(ramps[0]["histogram"]) == list(plain)
    assert list(ramps[1]["histogram"]) == list(shifted)
    figures = converter.combine(*ramps)
    assert figures["codes_seen"] == 32
    assert figures["reversals"] == 0
    assert figures["shift_flatness_lsb"] == pytest.approx(0, abs=0.01)
    assert figures["alpha_held_lsb"] == pytest.approx(2.0, rel=1e-3)
    assert figures["span_samples"] == pytest.approx(4 * 30 * 32 / 30)
    # 1.2 V x 1 mA + 1.0 V x 0.3 mA - 0.52 V x 0.3 mA
    assert figures["power_mw"] == pytest.approx(1.2 + 0.3 - 0.156, rel=1e-6)
    # the ramp's own codes, 4 mV a sample from 1.1 V
    codes = ramps[0]["codes"]
    assert codes[0] == 31 and codes[-1] == 0
    assert np.all(np.diff(codes) <= 0)


def test_missing_code_and_reversal():
    plain, shifted = histograms()
    shifted[17] = 0
    figures = converter.combine(analysed(plain, reversal_at=100), analysed(shifted, shifted=True))
    assert figures["codes_seen"] == 31
    assert figures["reversals"] == 1
    # the least of the two ramps, in either order
    figures = converter.combine(analysed(shifted), analysed(plain, shifted=True))
    assert figures["codes_seen"] == 31


def test_tilted_shift():
    plain, shifted = histograms()
    figures = converter.combine(analysed(plain), analysed(shifted, shifted=True, tilt=0.003))
    assert figures["shift_flatness_lsb"] == pytest.approx(0.003 * 0.44 / 0.48 / bench.LSB, rel=0.05)


def test_plain_ramp_alone():
    plain, _ = histograms()
    figures = converter.plain_figures(analysed(plain))
    assert figures["codes_seen"] == 32
    assert figures["reversals"] == 0
    assert figures["span_samples"] == pytest.approx(4 * 30 * 32 / 30)
    assert "shift_flatness_lsb" not in figures
    missing = plain.copy()
    missing[9] = 0
    figures = converter.plain_figures(analysed(missing, reversal_at=60))
    assert figures["codes_seen"] == 31
    assert figures["reversals"] == 1


def test_power_is_the_larger_of_the_two():
    plain, shifted = histograms()
    low, high = analysed(plain), analysed(shifted, shifted=True)
    high["power_mw"] = low["power_mw"] + 0.5
    assert converter.combine(low, high)["power_mw"] == pytest.approx(low["power_mw"] + 0.5)
    assert converter.combine(high, low)["power_mw"] == pytest.approx(low["power_mw"] + 0.5)


def test_run_still_busy_fails():
    plain, _ = histograms()
    with pytest.raises(RuntimeError, match="still busy"):
        analysed(plain, busy_until=300 * PERIOD)


def test_missing_release_fails():
    plain, _ = histograms()
    time, columns, logic, read_start = synthetic_run(plain)
    columns[:, 2] = VDD
    with pytest.raises(RuntimeError, match="release"):
        converter.analyse_ramp(time, columns, logic, Corner, read_start)


def test_ramp_without_end_fails():
    plain, _ = histograms()
    time, columns, logic, read_start = synthetic_run(plain)
    columns[time > 40 * PERIOD, 2] = 0
    with pytest.raises(RuntimeError, match="sized too short"):
        converter.analyse_ramp(time, columns, logic, Corner, read_start)


def test_missing_or_unknown_logic_signal_fails():
    plain, _ = histograms()
    time, columns, logic, read_start = synthetic_run(plain)
    del logic["code3_q"]
    with pytest.raises(RuntimeError, match="code3_q"):
        converter.analyse_ramp(time, columns, logic, Corner, read_start)
    time, columns, logic, read_start = synthetic_run(plain)
    logic["hist_data2_q"] = square([0.0], [-1])
    with pytest.raises(RuntimeError, match="unknown"):
        converter.analyse_ramp(time, columns, logic, Corner, read_start)


def test_run_length_covers_the_shift():
    trial = bench.Trial(span=128.0, bottom_cycles=170.2, shifted_bottom_cycles=183.5)
    plain = converter.run_cycles(trial, "plain")
    shifted = converter.run_cycles(trial, "shifted")
    # 170.2 and 183.5 cycles to trip 1, plus 8 % of each
    assert plain == converter.PRE_CYCLES + converter.RESET_CYCLES + 184 + converter.ZERO_RUN + \
        converter.PIPELINE_CYCLES + converter.MARGIN_CYCLES
    assert shifted - plain == 15
    with pytest.raises(RuntimeError):
        converter.run_cycles(bench.Trial(float("inf"), float("inf"), float("inf")), "plain")


VCD = """$date today $end
$version ngspice 45 $end
$timescale 1 fs $end
$var wire 1 ! busy_q $end
$var wire 1 " code0_q $end
$enddefinitions $end
$dumpvars
0!
x"
$end
#50000
1!
#2000000
0"
#3500000
1"
0!
"""


def test_read_vcd_of_a_known_record(tmp_path):
    path = tmp_path / "logic.vcd"
    path.write_text(VCD)
    record = cosim.read_vcd(path)
    assert set(record) == {"busy_q", "code0_q"}
    times, values = record["busy_q"]
    assert list(times) == pytest.approx([0, 50e-12, 3.5e-9])
    assert list(values) == [0, 1, 0]
    assert list(cosim.values_at(record["code0_q"], [0, 1e-9, 2.5e-9, 4e-9])) == [-1, -1, 0, 1]
    assert list(cosim.values_at(record["busy_q"], [-1e-9, 1e-9, 3.6e-9])) == [-1, 1, 0]


def test_read_vcd_refuses_garbled_input(tmp_path):
    path = tmp_path / "logic.vcd"
    with pytest.raises(RuntimeError):
        cosim.read_vcd(path)
    path.write_text(VCD.replace('1"\n0!', '1"\n0?'))
    with pytest.raises(RuntimeError):
        cosim.read_vcd(path)
    path.write_text(VCD.replace("$var wire 1 !", "$var wire 5 !"))
    with pytest.raises(RuntimeError):
        cosim.read_vcd(path)
    path.write_text(VCD.replace("1 fs", "1 furlong"))
    with pytest.raises(RuntimeError):
        cosim.read_vcd(path)
