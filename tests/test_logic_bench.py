import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from rimtrip import cosim, logic_bench

ROOT = Path(__file__).resolve().parents[1]
FAULT = ROOT / "tests" / "faults" / "window_zero_run.patch"
LSB = 0.015


def rtl_copy(folder):
    copy = Path(folder) / "rtl"
    shutil.copytree(cosim.RTL, copy)
    return copy


# whole runs

def test_bench_passes(tmp_path):
    failures, unknown, messages = logic_bench.run(tmp_path)
    assert (failures, unknown) == (0, 0), "\n".join(messages)


def test_bench_catches_the_planted_fault(tmp_path):
    rtl_copy(tmp_path)
    applied = subprocess.run(["git", "apply", str(FAULT)], cwd=tmp_path, capture_output=True, text=True)
    assert applied.returncode == 0, applied.stderr
    failures, unknown, messages = logic_bench.run(tmp_path / "run", rtl=tmp_path / "rtl")
    assert failures > 0 and unknown == 0
    assert any("bin 0 (hist_addr) holds 7, expected 8" in line for line in messages)


def test_reset_test_counts_a_register_left_out(tmp_path):
    sequencer = rtl_copy(tmp_path) / "rimtrip_sequencer.sv"
    text = sequencer.read_text()
    assert text.count("      truncated <= 1'b0;\n") == 2
    sequencer.write_text(text.replace("      truncated <= 1'b0;\n", "", 1))
    _, unknown, _ = logic_bench.run(tmp_path / "run", rtl=tmp_path / "rtl")
    assert unknown > 0


def test_broken_rtl_fails_to_build(tmp_path):
    encoder = rtl_copy(tmp_path) / "rimtrip_encoder.sv"
    encoder.write_text(encoder.read_text().replace("endmodule", ""))
    with pytest.raises(RuntimeError, match="iverilog failed"):
        logic_bench.run(tmp_path / "run", rtl=tmp_path / "rtl")


def test_without_a_folder(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    monkeypatch.setattr("sys.argv", ["logic_bench"])
    with pytest.raises(RuntimeError, match="no folder"):
        logic_bench.main()


# output parsing

def test_figures_read():
    lines = ["FAIL at 5.0 ns: x", "  detail", "checks = 300", "failures = 1"]
    found, messages = logic_bench.figures(lines, ("checks", "failures"), 150)
    assert found == {"checks": 300, "failures": 1}
    assert messages == lines[:2]


@pytest.mark.parametrize("lines", [
    ["checks = 300"],
    ["checks = 300", "failures = one"],
    ["checks = 300", "failures = 0", "Segmentation fault"],
    ["checks = 20", "failures = 0"],
])
def test_figures_refused(lines):
    with pytest.raises(RuntimeError):
        logic_bench.figures(lines, ("checks", "failures"), 150)


# cases

def crossing(curve, level):
    below = np.nonzero(curve < level)[0]
    return below[0] if len(below) else None


def test_case_curves():
    cases = logic_bench.cases()
    trips = cases["trips.txt"]
    assert len(trips) == 31 and np.all(np.diff(trips) > 0)
    bubble = cases["bubble_trips.txt"]
    assert bubble[11] > bubble[12] and np.all(np.delete(np.diff(bubble), [10, 11, 12]) > 0)

    # spans of 32 LSB within 10 % of 512 and 128 samples
    for name, span in (("slow_plain.txt", 512), ("fast_plain.txt", 128)):
        curve = cases[name]
        measured = (crossing(curve, trips[0]) - crossing(curve, trips[-1])) * 32 / 30
        assert measured == pytest.approx(span, rel=0.1), name
        assert curve[7] > trips[-1] + LSB and curve[-1] < trips[0] - 3 * LSB, name

    for kind in ("slow", "fast"):
        shift = cases[f"{kind}_shifted.txt"] - cases[f"{kind}_plain.txt"]
        assert np.all((shift > 1.99 * LSB) & (shift < 2.03 * LSB))

    # settles inside code 3
    stall = cases["stall.txt"]
    assert np.all(stall > trips[2]) and stall[-1] < trips[3]
