import inspect

import numpy as np
import pytest

from rimtrip import bench, deck, model_bench, trip_sweep

LSB = bench.LSB


def test_crossings_of_a_known_line():
    time = np.linspace(0, 10, 101)
    falling = 1.0 - 0.1 * time
    assert bench.crossings(time, falling, 0.55, rising=False) == pytest.approx([4.5])
    assert len(bench.crossings(time, falling, 0.55, rising=True)) == 0


def test_crossings_keep_the_edge_asked_for():
    time = np.linspace(0, 2, 2001)
    signal = np.sin(2 * np.pi * time)
    assert bench.crossings(time, signal, 0.5, rising=True) == pytest.approx([1 / 12, 1 + 1 / 12], abs=1e-6)
    assert bench.crossings(time, signal, 0.5, rising=False) == pytest.approx([5 / 12, 1 + 5 / 12], abs=1e-6)


def test_span_of_a_linear_ramp():
    # 15 mV a sample crosses 30 LSB in 30 samples: 32 LSB is 32 samples
    fclk = 200e6
    assert bench.span_samples(0, 30 / fclk, fclk) == pytest.approx(32)
    with pytest.raises(ValueError):
        bench.span_samples(30 / fclk, 0, fclk)


def falling_ramp(samples=140, top=1.06, step=4e-3):
    return top - step * np.arange(samples)


def test_shift_of_a_tilted_copy():
    plain = falling_ramp()
    shifted = plain + 0.030 + 0.002 * (plain - 0.52) / 0.48
    flatness, alpha = bench.shift_figures(plain, shifted)
    inside = plain[(plain < bench.TAPS[-1]) & (plain > bench.TAPS[0])]
    expected = 0.002 * np.ptp(inside) / 0.48 / LSB
    assert flatness == pytest.approx(expected, rel=1e-9)
    assert alpha == pytest.approx(np.mean(0.030 + 0.002 * (inside - 0.52) / 0.48) / LSB, rel=1e-9)


def test_shift_in_both_orders():
    plain = falling_ramp()
    shifted = plain + 0.03
    flatness, alpha = bench.shift_figures(plain, shifted)
    assert flatness == pytest.approx(0, abs=1e-12)
    assert alpha == pytest.approx(2.0)
    _, swapped = bench.shift_figures(shifted, plain)
    assert swapped == pytest.approx(-2.0)


def test_shift_needs_the_span():
    with pytest.raises(RuntimeError):
        bench.shift_figures(np.full(50, 1.1), np.full(50, 1.13))


def test_ramp_inl_of_a_bow():
    index = np.arange(200, dtype=float)
    line = 1.06 - 0.004 * index
    bow = 2 * LSB * np.sin(np.pi * np.clip((1.06 - line - 0.075) / 0.45, 0, 1))
    assert bench.ramp_inl(line) == pytest.approx(0, abs=1e-9)
    assert bench.ramp_inl(line + bow) == pytest.approx(2.0, rel=0.02)
    with pytest.raises(RuntimeError):
        bench.ramp_inl(np.full(20, 0.9))


def test_project_cells_drop_kit_cells_and_repeats():
    text = "\n".join([
        ".subckt sg13g2_inv_1 Y A VDD VSS", "x1 a b c d e", ".ends",
        ".subckt rimtrip_comparator vdd vss clk inp inn q", "x2 a b", ".ends rimtrip_comparator",
        ".subckt rimtrip_comparator vdd vss clk inp inn q", "x3 a b", ".ends rimtrip_comparator"])
    kept = bench.project_cells(text)
    assert "sg13g2_inv_1" not in kept
    assert kept.count(".subckt rimtrip_comparator") == 1
    assert "x2 a b" in kept and "x3 a b" not in kept
    with pytest.raises(ValueError):
        bench.project_cells(".subckt rimtrip_ramp a b\nx1 a b")


def test_trim_bits():
    assert bench.trim_bits(5) == [1, 0, 1, 0]
    assert bench.trim_bits(8) == [0, 0, 0, 1]
    with pytest.raises(ValueError):
        bench.trim_bits(16)


def test_ramp_controls_follow_the_sequence():
    period = 5e-9
    reset, on, step, releases, end = bench.ramp_controls(1.2, period, 4, 32, 100)
    assert releases == pytest.approx([36 * period, 168 * period])
    assert end == pytest.approx(268 * period)
    step_rise = [time for time, level in step if level == 1.2][0]
    assert step_rise == pytest.approx(releases[1] + 2 * period + 50e-12)


def test_corner_needs_the_environment():
    with pytest.raises(RuntimeError):
        bench.corner_from_environment({"SIGNOFF_CORNER": "tt_1p20V_27C"})


def test_long_runs_share_one_tolerance():
    options = bench.LONG_OPTIONS
    for setting in ("reltol=1e-3 ", "method=gear ", "cshunt=1e-17 ", "xtrtol=7"):
        assert setting in options
    assert inspect.signature(trip_sweep.jobs).parameters["options"].default == options
    assert inspect.signature(trip_sweep.reference_job).parameters["options"].default == options
    assert model_bench.OPTIONS == options.replace("reltol=1e-3 ", "reltol=2e-4 ")
    assert "reltol=2e-4 " in model_bench.OPTIONS


def test_read_columns_refuses_a_short_file(tmp_path):
    path = tmp_path / "data.txt"
    path.write_text("0 1\n")
    with pytest.raises(RuntimeError):
        bench.read_columns(path, 1)
    path.write_text("0 1 0 2\n1 1 1 2\n")
    with pytest.raises(RuntimeError):
        bench.read_columns(path, 1)


def test_parse_figures():
    log = "junk line\noffset_mv = -1.25\ndecision_ns = 8.1e-01\n"
    assert deck.parse_figures(log) == {"offset_mv": -1.25, "decision_ns": 0.81}
    with pytest.raises(ValueError):
        deck.parse_figures("offset_mv = abc\n")
    with pytest.raises(ValueError):
        deck.parse_figures("offset_mv = nan\n")


def test_held_load_has_every_first_stage_on_the_node():
    lines = bench.held_load("held")
    stages = [line for line in lines if line.startswith("xinput")]
    assert len(stages) == 31
    assert all(line.split()[3] == "held" for line in stages)
    # comparator k compares against tap k, and each group of four shares a bias
    assert stages[0].split()[4] == "tap1" and stages[30].split()[4] == "tap31"
    assert stages[3].split()[7] == "bias0" and stages[4].split()[7] == "bias1"
    units = [line for line in lines if line.startswith("xunit")]
    assert len(units) == 32 and units[-1].split()[2] == "refp"


def test_model_run_covers_the_shift():
    from rimtrip import model_bench
    trial = bench.Trial(span=512.0, bottom_cycles=680.3, shifted_bottom_cycles=712.0)
    # 3 % on top of each crossing
    assert model_bench.ramp_cycles(trial, "plain") == 701 + model_bench.MARGIN_CYCLES
    assert model_bench.ramp_cycles(trial, "shifted") == 734 + model_bench.MARGIN_CYCLES
    with pytest.raises(RuntimeError):
        model_bench.ramp_cycles(bench.Trial(512.0, float("inf"), float("inf")), "shifted")


def test_sampled_ramp_takes_the_rising_clock_edges():
    from rimtrip import model_bench
    period = 5e-9
    time = np.arange(0, 50 * period, period / 100)
    phc = np.where((time / period) % 1 > 0.55, 1.2, 0.0)
    held = 1.0 - 1e-3 * time / period
    samples = model_bench.sampled_ramp(time, held, phc, 10 * period, 20 * period, 1.2)
    assert len(samples) == 10
    assert samples[0] == pytest.approx(1.0 - 1e-3 * 10.55, abs=2e-5)
    assert np.all(np.diff(samples) < 0)


def test_history_difference():
    from rimtrip import history_case
    ramp = falling_ramp()
    bent = ramp + np.where(ramp < 0.7, 0.003 * LSB, 0.0)
    assert history_case.curve_difference(ramp, ramp) == pytest.approx(0)
    assert history_case.curve_difference(ramp, bent) == pytest.approx(0.003, rel=1e-6)
    assert history_case.curve_difference(bent, ramp) == pytest.approx(0.003, rel=1e-6)
    with pytest.raises(RuntimeError):
        history_case.curve_difference(np.full(50, 1.1), np.full(50, 1.1))


def test_cosimulation_faults_count_as_failures():
    from rimtrip.spice import FATAL
    assert FATAL.search("Instance: alogic   Message: Warning: mismatched XSPICE/co-simulator input counts: 48/0.")
    assert FATAL.search("/work/run/logic/rimtrip_cosim.vvp: Unable to open input file.")
    assert FATAL.search("Error: unknown subckt: xbclk clk clk_s vddb 0 sg13g2_buf_4")
    assert not FATAL.search("Warning: Dynamic gmin stepping failed\nNote: Source stepping completed")


def test_parallel_runs_report_their_own_cpu(tmp_path):
    from rimtrip.spice import run_parallel
    deck = "rc\nvdd vdd 0 pulse(0 1 0 1n 1n 5n 10n)\nr1 vdd a 1k\nc1 a 0 1p\n.tran 10p {stop}\n" \
        ".control\nrun\n.endc\n.end\n"
    runs = run_parallel([(deck.format(stop="4u"), tmp_path / "long"), (deck.format(stop="10n"), tmp_path / "short")])
    (_, long_cpu), (_, short_cpu) = runs
    assert long_cpu > short_cpu >= 0
    with pytest.raises(RuntimeError):
        run_parallel([(deck.format(stop="10n"), tmp_path / "good"), ("broken\nx1 a b nosuchcell\n.tran 1n 1u\n.control\nrun\n.endc\n.end\n", tmp_path / "bad")])


def test_long_options_change_only_the_tolerance(monkeypatch):
    assert bench.long_options("2e-4") == bench.LONG_OPTIONS.replace("reltol=1e-3 ", "reltol=2e-4 ")
    assert "cshunt=1e-17" in bench.long_options("1e-4")
    monkeypatch.setattr(bench, "LONG_OPTIONS", ".options reltol=2e-4 method=gear")
    with pytest.raises(RuntimeError):
        bench.long_options("1e-5")
