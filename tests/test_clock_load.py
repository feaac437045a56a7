import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent


def wiring_ff(netlist, net):
    """Sum of every capacitor of an extracted netlist with one plate on net, in fF."""
    total, seen = 0.0, False
    for line in netlist.splitlines():
        words = line.split()
        if not words or words[0][0] not in "cC":
            continue
        if len(words) < 4:
            raise ValueError(f"capacitor line not understood: {line!r}")
        if net in words[1:3]:
            total += float(words[3]) * 1e15
            seen = True
    if not seen:
        raise ValueError(f"no capacitor on {net}")
    return total


def figure(path, pattern):
    match = re.search(pattern, (ROOT / path).read_text(), re.M)
    if not match:
        raise ValueError(f"{pattern!r} not found in {path}")
    return float(match[1])


def test_wiring_sum_of_a_known_netlist():
    netlist = "* x\nC0 clk vss 1e-15\nC1 eq clk 2.5e-15\nC2 eq vdd 4e-15\nX0 a b c d sg13_lv_nmos\n"
    assert wiring_ff(netlist, "clk") == pytest.approx(3.5)
    assert wiring_ff(netlist, "eq") == pytest.approx(6.5)


def test_wiring_sum_refuses_a_garbled_line_and_a_missing_net():
    with pytest.raises(ValueError):
        wiring_ff("C0 clk vss\n", "clk")
    with pytest.raises(ValueError):
        wiring_ff("C0 clk vss 1e-15\n", "eq")


@pytest.fixture(scope="module")
def extracted():
    subprocess.run(["make", "layout"], cwd=ROOT, check=True, capture_output=True)
    subprocess.run(["signoff", "extract", "signoff/rimtrip_slice.toml"], cwd=ROOT, check=True, capture_output=True)
    return (ROOT / "build" / "extracted" / "rimtrip_slice.spice").read_text()


# the testbenches' converter loads and the schematic's wire estimates carry the drawn slice's wiring
@pytest.mark.parametrize("net, load, estimate", [
    ("clk", r"xphc_wire .*c=\{slices\*([0-9.]+)e-15\}", r"^xw_clk clk vss cparasitic c=([0-9.]+)f"),
    ("eq", r"xeq_wire .*c=\{slices\*([0-9.]+)e-15\}", r"^xw_eq eq vss cparasitic c=([0-9.]+)f"),
])
def test_clock_loads_match_the_drawn_slice(extracted, net, load, estimate):
    drawn = wiring_ff(extracted, net)
    assert figure("benches/clock_load.spice", load) == pytest.approx(drawn, rel=0.02)
    assert figure("netlist/rimtrip_slice.spice", estimate) == pytest.approx(drawn, rel=0.02)
