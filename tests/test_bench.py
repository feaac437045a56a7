import inspect
import subprocess
from pathlib import Path

import numpy as np
import pytest

from rimtrip import bench, converter, deck, model_bench, trip_sweep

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
    assert model_bench.OPTIONS == options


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


def test_compose_gives_the_deck_the_project_folder_as_root():
    composed = deck.compose("title\n.include $ROOT/benches/clock_load.spice\n.end\n", "tt_1p20V_27C")
    assert f".include {deck.ROOT}/benches/clock_load.spice" in composed
    assert "$ROOT" not in composed
    assert composed.splitlines()[0] == "title"


def stopping_runs(monkeypatch, outcomes):
    """run_ngspice replaced by one that takes its outcomes in turn and keeps the decks it was given."""
    from rimtrip import spice
    decks = []

    def fake(deck_text, workdir, timeout=1800):
        decks.append(deck_text)
        outcome = outcomes[len(decks) - 1]
        if isinstance(outcome, Exception):
            raise outcome
        return outcome

    monkeypatch.setattr(spice, "run_ngspice", fake)
    return spice, decks


STOP = RuntimeError("ngspice failed in x:\ndoAnalyses: TRAN:  Timestep too small; time = 2.90665e-08, timestep = 1.25e-21: cause unrecorded.")


def test_a_stopped_long_run_is_made_again_with_the_trapezoidal_rule(monkeypatch, tmp_path):
    spice, decks = stopping_runs(monkeypatch, [STOP, "figure = 1\n"])
    notes = []
    log, seconds = spice.timed_run(bench.LONG_OPTIONS + "\n", tmp_path, log=lambda text, flush: notes.append(text))
    assert "method=gear " in decks[0] and "method=trap " in decks[1]
    assert decks[1] == decks[0].replace("method=gear ", "method=trap ")
    assert log.endswith("figure = 1\n") and "stopped at 2.90665e-08 s with cshunt=1e-17" in log
    assert len(notes) == 1 and "run again with method=trap" in notes[0]
    assert seconds >= 0


def test_after_the_trapezoidal_rule_the_other_shunts_follow_in_order(monkeypatch, tmp_path):
    spice, decks = stopping_runs(monkeypatch, [STOP, STOP, STOP, "figure = 2\n"])
    log, _ = spice.timed_run(bench.LONG_OPTIONS.replace("cshunt=1e-17 ", "cshunt=1e-16 ") + "\n", tmp_path,
                             log=lambda text, flush: None)
    assert [deck.split("cshunt=")[1].split()[0] for deck in decks] == ["1e-16", "1e-16", "1e-17", "3e-17"]
    assert [deck.split("method=")[1].split()[0] for deck in decks] == ["gear", "trap", "gear", "gear"]
    assert log.endswith("figure = 2\n")


def test_a_run_that_stops_at_every_setting_fails(monkeypatch, tmp_path):
    spice, decks = stopping_runs(monkeypatch, [STOP, STOP, STOP, STOP, STOP])
    with pytest.raises(RuntimeError, match="Timestep too small"):
        spice.timed_run(bench.LONG_OPTIONS + "\n", tmp_path, log=lambda text, flush: None)
    assert [deck.split("cshunt=")[1].split()[0] for deck in decks] == ["1e-17", "1e-17", "1e-16", "3e-17", "1e-17"]
    assert [deck.split("method=")[1].split()[0] for deck in decks] == ["gear", "trap", "gear", "gear", "gear"]
    assert [deck.split("reltol=")[1].split()[0] for deck in decks] == ["1e-3", "1e-3", "1e-3", "1e-3", "5e-4"]


def test_a_run_at_2e_4_falls_back_to_half_its_tolerance(monkeypatch, tmp_path):
    spice, decks = stopping_runs(monkeypatch, [STOP, STOP, STOP, STOP, "figure = 3\n"])
    log, _ = spice.timed_run(bench.long_options("2e-4") + "\n", tmp_path, log=lambda text, flush: None)
    assert "reltol=1e-4 " in decks[4] and "cshunt=1e-17 " in decks[4] and "method=gear " in decks[4]
    assert "stopped at 2.90665e-08 s with cshunt=3e-17; run again with reltol=1e-4" in log


def test_other_failures_and_decks_without_a_shunt_are_not_run_again(monkeypatch, tmp_path):
    spice, decks = stopping_runs(monkeypatch, [RuntimeError("ngspice failed in x:\nError: no such model")])
    with pytest.raises(RuntimeError, match="no such model"):
        spice.timed_run(bench.LONG_OPTIONS + "\n", tmp_path, log=lambda text, flush: None)
    assert len(decks) == 1
    spice, decks = stopping_runs(monkeypatch, [STOP])
    with pytest.raises(RuntimeError, match="Timestep too small"):
        spice.timed_run(".options reltol=1e-4 method=gear\n", tmp_path, log=lambda text, flush: None)
    assert len(decks) == 1


def test_the_long_decks_limit_their_time_step(tmp_path):
    netlist = tmp_path / "netlist.spice"
    netlist.write_text(".subckt dummy a b\n.ends dummy\n")
    corner = bench.Corner(name="tt_1p20V_27C", vdd=1.2, temp=27, fclk=200e6, refp=1.0, refn=0.52,
                          header=tmp_path / "header.spice", netlist=netlist, workdir=tmp_path)
    text, _ = converter.converter_deck(corner, 7, 40, "logic.vvp", "plain")
    assert [line for line in text.splitlines() if line.startswith(".tran ")] == [".tran 1n 2.37e-07 0 5e-11"]
    text, _, _ = model_bench.model_deck(corner, 7, 40, (False,))
    assert [line for line in text.splitlines() if line.startswith(".tran ")][0].endswith(" 0 5e-11")
    assert bench.LONG_OPTIONS in text


def test_a_stop_that_the_control_loop_outlasts_is_still_made_again(monkeypatch, tmp_path):
    # a trip sweep's loop prints a line for each resume after its transient has stopped
    from rimtrip import spice
    stopped = ("doAnalyses: TRAN:  Timestep too small; time = 1.86047e-07, timestep = 6.25e-23: "
               "trouble with node \"refp\"\n" + "Note: run starting\n" * 40)
    outputs = [stopped, "trip0 = 0.9\n"]
    decks = []

    def fake_run(command, cwd, capture_output, text, timeout):
        decks.append((Path(cwd) / command[-1]).read_text())
        return subprocess.CompletedProcess(command, 0, outputs[len(decks) - 1], "")

    monkeypatch.setattr(spice.subprocess, "run", fake_run)
    with pytest.raises(RuntimeError, match="time = 1.86047e-07") as error:
        spice.run_ngspice(bench.LONG_OPTIONS + "\n", tmp_path)
    assert str(error.value).count("Timestep too small") == 1
    decks.clear()
    log, _ = spice.timed_run(bench.LONG_OPTIONS + "\n", tmp_path, log=lambda text, flush: None)
    assert log.endswith("trip0 = 0.9\n") and "method=trap " in decks[1]
    assert "stopped at 1.86047e-07 s with cshunt=1e-17; run again with method=trap" in log
