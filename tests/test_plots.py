import numpy as np
import pytest
from matplotlib import image
from PIL import Image

from rimtrip import decision_curve, plots


def write_held_curves(folder, plain, shifted):
    rows = "\n".join(f"{a:.6f} {b:.6f}" for a, b in zip(plain, shifted))
    (folder / "held_curves.txt").write_text(f"# plain, shifted (V)\n{rows}\n")


def write_histograms(folder, plain, shifted):
    rows = "\n".join(f"{code} {a} {b}" for code, (a, b) in enumerate(zip(plain, shifted)))
    (folder / "histograms.txt").write_text(f"# bin plain shifted\n{rows}\n")


def write_trips(folder, swept, solved, plain):
    rows = "\n".join(f"{k} {a:.4f} {b:.4f} {c:.4f}"
                     for k, (a, b, c) in enumerate(zip(swept, solved, plain), 1))
    (folder / "trips.txt").write_text(f"# k swept_lsb solved_lsb plain_lsb\n{rows}\n")


def synthetic_run(folder):
    # a bowed falling ramp from 1.1 to 0.42 V, and the same ramp 2 LSB higher
    sample = np.arange(600)
    plain = 1.1 - 0.68 * sample / 599 - 0.03 * np.sin(np.pi * sample / 599)
    write_held_curves(folder, plain, plain + 2 * plots.LSB)

    inner = 250 + (np.arange(32) % 5) * 3
    inner[0], inner[-1] = 1500, 900
    write_histograms(folder, inner, inner[::-1])

    swept = np.arange(1, 32) + 0.05 * np.sin(np.arange(31))
    write_trips(folder, swept, swept + 0.02, swept + 0.3 * np.sin(np.arange(31) / 5))
    return plain


# readers

def test_held_curves_keep_their_column_order(tmp_path):
    write_held_curves(tmp_path, [1.0, 0.9, 0.8], [1.03, 0.93, 0.83])
    plain, shifted = plots.read_held_curves(tmp_path)
    assert plain == pytest.approx([1.0, 0.9, 0.8])
    assert shifted == pytest.approx([1.03, 0.93, 0.83])


def test_histograms_and_trips_read_back(tmp_path):
    write_histograms(tmp_path, range(32), range(100, 132))
    plain, shifted = plots.read_histograms(tmp_path)
    assert plain[5] == 5 and shifted[5] == 105

    swept = np.arange(1, 32, dtype=float)
    write_trips(tmp_path, swept, swept + 0.1, swept - 0.2)
    read_swept, solved, plain_trips = plots.read_trips(tmp_path)
    assert read_swept[30] == pytest.approx(31)
    assert solved[0] == pytest.approx(1.1)
    assert plain_trips[0] == pytest.approx(0.8)


@pytest.mark.parametrize("reader, name", [(plots.read_held_curves, "held_curves.txt"),
                                          (plots.read_histograms, "histograms.txt"),
                                          (plots.read_trips, "trips.txt")])
def test_a_missing_file_is_named(tmp_path, reader, name):
    with pytest.raises(FileNotFoundError, match=name):
        reader(tmp_path)


@pytest.mark.parametrize("text, message", [
    ("# plain shifted\n1.0 0.9\n0.9\n", "line 3: 1 columns, expected 2"),
    ("# plain shifted\n1.0 0.9\n0.9 0.8 0.7\n", "line 3: 3 columns"),
    ("# plain shifted\n1.0 0.9\n0.9 O.8\n", "line 3: not a number"),
    ("# plain shifted\n1.0 nan\n0.9 0.8\n", "line 2: not a finite number"),
    ("1.0 0.9\n0.9 0.8\n", "no '#' header"),
    ("# plain shifted\n", "no data rows"),
])
def test_a_garbled_held_curve_file_fails(tmp_path, text, message):
    (tmp_path / "held_curves.txt").write_text(text)
    with pytest.raises(ValueError, match="held_curves.txt") as error:
        plots.read_held_curves(tmp_path)
    assert message in str(error.value)


def test_a_short_or_renumbered_histogram_fails(tmp_path):
    write_histograms(tmp_path, range(31), range(31))
    with pytest.raises(ValueError, match="histograms.txt: first column must run 0 to 31"):
        plots.read_histograms(tmp_path)

    text = (tmp_path / "histograms.txt").read_text().replace("\n0 0 0\n", "\n")
    (tmp_path / "histograms.txt").write_text(text + "31 4 4\n32 5 5\n")
    with pytest.raises(ValueError, match="first column must run 0 to 31"):
        plots.read_histograms(tmp_path)


def test_a_fractional_count_fails(tmp_path):
    write_histograms(tmp_path, [10] * 32, [10] * 31 + [2.5])
    with pytest.raises(ValueError, match="histograms.txt: a count is negative or not whole"):
        plots.read_histograms(tmp_path)


def test_trips_numbered_from_zero_fail(tmp_path):
    rows = "\n".join(f"{k} {k} {k} {k}" for k in range(31))
    (tmp_path / "trips.txt").write_text(f"# k swept solved plain\n{rows}\n")
    with pytest.raises(ValueError, match="trips.txt: first column must run 1 to 31"):
        plots.read_trips(tmp_path)


# shift in LSB

def test_shift_is_in_lsb_and_blank_outside_the_ladder():
    plain = np.array([1.2, 0.99, 0.70, 0.53, 0.50])
    shift = plots.shift_lsb(plain, plain + 0.03)
    # 30 mV is 2 LSB; the clamped start, the sample whose shifted copy passes refp, and the tail are blank
    assert np.isnan(shift[[0, 1, 4]]).all()
    assert shift[2] == pytest.approx(2.0)
    assert shift[3] == pytest.approx(2.0)
    assert plots.shift_lsb([0.8], [0.77])[0] == pytest.approx(-2.0)


# drawing

def test_every_plot_is_drawn_from_a_synthetic_run(tmp_path):
    run = tmp_path / "run"
    run.mkdir()
    synthetic_run(run)
    paths = plots.draw(run, tmp_path / "plots", "synthetic, test")
    assert [path.name for path in paths] == ["ramps.png", "histograms.png", "trips.png"]
    for path in paths:
        assert image.imread(path).shape[:2] == (400, 640)
        assert "synthetic, test" in Image.open(path).info["Description"]


def test_nothing_is_drawn_when_one_file_is_missing(tmp_path):
    run = tmp_path / "run"
    run.mkdir()
    synthetic_run(run)
    (run / "trips.txt").unlink()
    with pytest.raises(FileNotFoundError, match="trips.txt"):
        plots.draw(run, tmp_path / "plots", "synthetic")
    assert not (tmp_path / "plots").exists()


def test_an_empty_run_or_label_fails(tmp_path):
    synthetic_run(tmp_path)
    with pytest.raises(FileNotFoundError, match="run folder"):
        plots.draw("", tmp_path / "plots", "synthetic")
    with pytest.raises(ValueError, match="label"):
        plots.draw(tmp_path, tmp_path / "plots", " ")


def test_the_command_exits_non_zero_on_a_missing_file(tmp_path):
    with pytest.raises(SystemExit, match="held_curves.txt"):
        plots.main([str(tmp_path), str(tmp_path / "plots"), "--label", "synthetic"])


# decision curve

def test_the_deck_copy_changes_only_the_overdrive():
    text = decision_curve.SOURCE.read_text()
    copy = decision_curve.deck_at(text, 2)
    assert ".param overdrive=2m\n" in copy
    assert decision_curve.FIXED not in copy
    assert len(copy.splitlines()) == len(text.splitlines())
    assert ".param large=200m" in copy


@pytest.mark.parametrize("count", [0, 2])
def test_a_deck_without_exactly_one_overdrive_line_fails(count):
    with pytest.raises(ValueError, match=f"{count} times"):
        decision_curve.deck_at("title\n" + (decision_curve.FIXED + "\n") * count, 5)


def curve_rows():
    return [{"corner": corner, "overdrive_mv": overdrive, "decision_ns": delay,
             "overdrive_high_mv": overdrive, "overdrive_low_mv": -overdrive, "cpu_s": 10.0}
            for corner, scale in (("tt_1p20V_27C", 1.0), ("ss_1p08V_m40C", 1.6))
            for overdrive, delay in ((1, 0.5 * scale), (10, 0.4 * scale), (200, 0.27 * scale))]


def test_the_curve_file_reads_back_and_plots(tmp_path):
    rows = curve_rows()
    decision_curve.write_csv(tmp_path / "curve.csv", rows, "synthetic")
    assert (tmp_path / "curve.csv").read_text().startswith("# generated by make decision-curve")
    back, label = decision_curve.read_csv(tmp_path / "curve.csv")
    assert label == "synthetic"
    assert [row["decision_ns"] for row in back] == pytest.approx([row["decision_ns"] for row in rows])
    assert back[3]["corner"] == "ss_1p08V_m40C"

    decision_curve.plot(back, tmp_path / "curve.png", "synthetic")
    assert image.imread(tmp_path / "curve.png").shape[:2] == (400, 640)


def test_a_garbled_curve_file_fails(tmp_path):
    decision_curve.write_csv(tmp_path / "curve.csv", curve_rows(), "synthetic")
    text = (tmp_path / "curve.csv").read_text().replace("0.4,", "fast,", 1)
    (tmp_path / "curve.csv").write_text(text)
    with pytest.raises(ValueError, match="curve.csv line"):
        decision_curve.read_csv(tmp_path / "curve.csv")
    with pytest.raises(FileNotFoundError, match="none.csv"):
        decision_curve.read_csv(tmp_path / "none.csv")
