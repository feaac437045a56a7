"""Ramp runs at the corners and crossings: head, span and tail, and leakage at ff and 85 C.

``python3 -m rimtrip.crossings WORKDIR [CORNER ...]`` trims the ramp for the fast and
the slow span at each corner and prints what it finds.
"""

import sys
from pathlib import Path

import numpy as np

from rimtrip import bench
from rimtrip.deck import CORNERS
from rimtrip.spice import STDCELLS, corner_header, run_ngspice

NETLIST = bench.ROOT / "netlist"
TARGETS = {True: 128, False: 512}
WINDOW_OPEN = 8
# ramp capacitor and step capacitor of rimtrip_ramp
RAMP_CAPACITANCE = 20.6e-12


def corner_files(name, workdir, fclk=200e6, refp=1.0, refn=0.52):
    """A Corner whose header and netlist are written here as signoff would write them."""
    process, vdd, temp = CORNERS[name]
    workdir = Path(workdir).resolve()
    workdir.mkdir(parents=True, exist_ok=True)
    header = workdir / "header.spice"
    header.write_text(corner_header(process, temp, vdd) +
                      f"\n.param refp={refp} refn={refn} fclk={fclk}\n.include {STDCELLS}\n")
    netlist = workdir / "cells.spice"
    netlist.write_text("\n".join(path.read_text() for path in sorted(NETLIST.glob("*.spice"))
                                 if path.name != bench.UPPER.name))
    return bench.Corner(name=name, vdd=vdd, temp=temp, fclk=fclk, refp=refp, refn=refn,
                        header=header, netlist=netlist, workdir=workdir)


def head_span_tail(corner, trim, fast, workdir):
    """Samples from the window opening to trip 31, the span, and the tail to ground level 0.3 V."""
    period = 1 / corner.fclk
    tstop = (900 if fast else 3000) * period
    deck, release = bench.ramp_deck(corner, trim, fast, tstop)
    run_ngspice(deck, workdir)
    time, signals = bench.read_columns(Path(workdir) / "trial.txt", 1)
    ramp = signals[:, 0]
    top = bench.crossings(time, ramp, bench.TAPS[-1], rising=False)
    bottom = bench.crossings(time, ramp, bench.TAPS[0], rising=False)
    if len(top) == 0 or len(bottom) == 0:
        raise RuntimeError(f"the ramp at trim {trim} does not cross both end trips")
    head = (top[0] - release) * corner.fclk - WINDOW_OPEN
    start = float(np.interp(release + WINDOW_OPEN * period, time, ramp))
    return {"head_samples": head, "span_samples": bench.span_samples(top[0], bottom[0], corner.fclk),
            "release_to_trip1_cycles": (bottom[0] - release) * corner.fclk,
            "window_start_v": start}


def leakage_share(corner, workdir):
    """Leakage of the off reset switch into the ramp node over the span, channel and junction.

    The ramp node is held at each level by a source while the sink runs, and the reset
    switch's own drain currents are read from the device, so the sink's current is not in it.
    """
    device = "@n.xramp.xmrst.nsg13_hv_pmos"
    lines = [bench.deck_head(corner, "reset switch leakage"),
             f"vdd vdd 0 {corner.vdd}",
             f"vrefp refp 0 {corner.refp}",
             "vramp ramp 0 0.52",
             f"von on 0 {corner.vdd}",
             "xramp vdd 0 refp ramp on 0 0 0 0 0 0 0 rimtrip_ramp",
             ".control", f"save {device}[ids] {device}[idb]", "dc vramp 0.52 1.00 0.02",
             f"wrdata leak.txt {device}[ids] {device}[idb]", ".endc", ".end"]
    run_ngspice("\n".join(lines) + "\n", workdir)
    level, currents = bench.read_columns(Path(workdir) / "leak.txt", 2)
    return level, np.abs(currents[:, 0]) + np.abs(currents[:, 1])


def main(workdir, names):
    for name in names:
        for fast in (True, False):
            corner = corner_files(name, Path(workdir) / name)
            mode = "fast" if fast else "slow"
            trim, trial = bench.trim_search(corner, fast, TARGETS[fast],
                                            corner.workdir / f"trim_{mode}", log=lambda text: None)
            figures = head_span_tail(corner, trim, fast, corner.workdir / f"final_{mode}")
            print(f"{name} {mode} trim {trim}: " +
                  ", ".join(f"{key} {value:.3g}" for key, value in figures.items()))
            if name.startswith("ff") and not fast:
                level, current = leakage_share(corner, corner.workdir / "leak")
                ramp_current = 0.48 * RAMP_CAPACITANCE / (figures["span_samples"] / corner.fclk)
                share = np.ptp(current) / ramp_current * 100
                print(f"{name} reset switch leakage {current.min() * 1e9:.3g} to "
                      f"{current.max() * 1e9:.3g} nA over 0.52 to 1.00 V, change {share:.3g} % "
                      f"of the slow ramp current")


if __name__ == "__main__":
    if len(sys.argv) < 2:
        sys.exit("usage: python3 -m rimtrip.crossings WORKDIR [CORNER ...]")
    main(sys.argv[1], sys.argv[2:] or ["ss_1p32V_m40C", "ff_1p08V_85C", "ff_1p32V_85C"])
