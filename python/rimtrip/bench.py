"""Shared parts of the command benches: the sign-off environment, decks and the trim search."""

import os
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from rimtrip.spice import run_ngspice

ROOT = Path(__file__).resolve().parents[2]
LSB = 0.015
TAPS = 0.52 + LSB * np.arange(1, 32)

# cells of the level above, which the benches include themselves
UPPER = ROOT / "netlist" / "rimtrip_adc.spice"

# kept on every node so that the operating point of the pump and latches converges;
# 1 TOhm leaks 1 pA a volt, under 1e-6 of the slow ramp current
OPTIONS = ".options reltol=1e-4 method=gear rshunt=1e12"

# 31 dynamic comparators make each cycle of the whole converter cost about 13 CPU seconds
# at reltol 1e-4; its run uses 1e-3, 2.4 times faster (doc/failures/converter_cpu.md)
CONVERTER_OPTIONS = ".options reltol=1e-3 method=gear rshunt=1e12"


@dataclass(frozen=True)
class Corner:
    name: str
    vdd: float
    temp: float
    fclk: float
    refp: float
    refn: float
    header: Path
    netlist: Path
    workdir: Path


def corner_from_environment(environ=os.environ):
    """The corner that signoff runs this command at; a missing variable raises."""
    def need(key):
        value = environ.get(key)
        if value in (None, ""):
            raise RuntimeError(f"{key} is not set; run this bench through signoff")
        return value

    return Corner(name=need("SIGNOFF_CORNER"), vdd=float(need("SIGNOFF_VDD")),
                  temp=float(need("SIGNOFF_TEMP")), fclk=float(need("SIGNOFF_FCLK")),
                  refp=float(need("SIGNOFF_REFP")), refn=float(need("SIGNOFF_REFN")),
                  header=Path(need("SIGNOFF_HEADER")), netlist=Path(need("SIGNOFF_NETLIST")),
                  workdir=Path(need("SIGNOFF_DIR")))


SUBCKT = re.compile(r"^\.subckt\s+(\S+)", re.I)
ENDS = re.compile(r"^\.ends\b", re.I)


def project_cells(netlist_text):
    """The project's subcircuits from signoff's netlist, each once.

    The kit's standard cells are left out because the header includes their
    library, and a cell that appears twice keeps its first copy.
    """
    kept, seen, block, name = [], set(), [], None
    for line in netlist_text.splitlines():
        match = SUBCKT.match(line)
        if match:
            name, block = match.group(1), [line]
            continue
        if name is None:
            continue
        block.append(line)
        if ENDS.match(line):
            if not name.startswith("sg13g2_") and name not in seen:
                kept.extend(block)
                seen.add(name)
            name, block = None, []
    if name is not None:
        raise ValueError(f"subcircuit {name} has no .ends")
    return "\n".join(kept)


def deck_head(corner, title, options=OPTIONS):
    cells = project_cells(corner.netlist.read_text())
    return "\n".join([title, f".include {corner.header}", cells,
                      f".include {UPPER}", options])


def read_columns(path, count):
    """wrdata output: time and count columns; a short or ragged file raises."""
    data = np.loadtxt(path, ndmin=2)
    if data.shape[0] < 2 or data.shape[1] != 2 * count:
        raise RuntimeError(f"{path} holds {data.shape} where {count} signals were written")
    return data[:, 0], data[:, 1::2]


def crossings(time, signal, level, rising):
    """Times at which signal crosses level in one direction, by linear interpolation."""
    above = signal >= level
    index = np.nonzero(above[1:] != above[:-1])[0]
    index = index[above[index + 1] == rising]
    t0, t1 = time[index], time[index + 1]
    v0, v1 = signal[index], signal[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def span_samples(trip31_time, trip1_time, fclk):
    """Samples a full scale of 32 LSB takes, from the crossings of trips 31 and 1."""
    if trip1_time <= trip31_time:
        raise ValueError("trip 1 is crossed before trip 31")
    return (trip1_time - trip31_time) * fclk * 32 / 30


def trim_bits(trim):
    if not 0 <= trim <= 15:
        raise ValueError(f"trim {trim} is out of range")
    return [(trim >> bit) & 1 for bit in range(4)]


def ramp_deck(corner, trim, fast, tstop):
    """The ramp alone, released once without a step.

    The held node, about 1.2 pF, joins the ramp once a sample through the sampler, so a
    kit capacitor of that size on the ramp node stands in for it and for the comparators
    here; the converter and model runs have the real load.
    """
    vdd = corner.vdd
    period = 1 / corner.fclk
    release = 16 * period
    bits = trim_bits(trim)
    lines = [deck_head(corner, "ramp trim trial"),
             f"vdd vdd 0 {vdd}",
             f"vrefp refp_s 0 {corner.refp}",
             "xrrefp refp_s refp 0 rppd w=10u l=0.5u b=0",
             "xcheld ramp 0 cap_cmim w=28u l=28u",
             f"vrst rst_s 0 pwl(0 {vdd} {release} {vdd} {release + 50e-12} 0)",
             f"von on_s 0 pwl(0 0 {release} 0 {release + 50e-12} {vdd})",
             "xbrst rst rst_s vdd 0 sg13g2_buf_1",
             "xbon on on_s vdd 0 sg13g2_buf_1",
             f"vfast fast 0 {vdd if fast else 0}"]
    lines += [f"vtrim{bit} trim{bit} 0 {vdd * value}" for bit, value in enumerate(bits)]
    lines += ["xramp vdd 0 refp ramp on rst 0 fast trim0 trim1 trim2 trim3 rimtrip_ramp",
              ".save v(ramp)",
              f".tran 1n {tstop}",
              ".control",
              "run",
              "wrdata trial.txt v(ramp)",
              ".endc",
              ".end"]
    return "\n".join(lines) + "\n", release


@dataclass(frozen=True)
class Trial:
    span: float
    bottom_cycles: float


def ramp_span(corner, trim, fast, workdir):
    period = 1 / corner.fclk
    tstop = (900 if fast else 3000) * period
    deck, release = ramp_deck(corner, trim, fast, tstop)
    run_ngspice(deck, workdir)
    time, signals = read_columns(Path(workdir) / "trial.txt", 1)
    ramp = signals[:, 0]
    top = crossings(time, ramp, TAPS[-1], rising=False)
    bottom = crossings(time, ramp, TAPS[0], rising=False)
    if len(top) == 0 or len(bottom) == 0:
        return Trial(float("inf"), float("inf"))
    return Trial(span_samples(top[0], bottom[0], corner.fclk), (bottom[0] - release) * corner.fclk)


def trim_search(corner, fast, target, workdir, log=print):
    """Binary search on the 4-bit trim for the span nearest target samples.

    More trim gives more sink current and a shorter span.
    """
    low, high = 0, 15
    spans = {}
    while low <= high:
        trim = (low + high) // 2
        spans[trim] = ramp_span(corner, trim, fast, Path(workdir) / f"trim{trim}")
        log(f"* trim {trim}: span {spans[trim].span:.1f} samples")
        if spans[trim].span > target:
            low = trim + 1
        else:
            high = trim - 1
    # both neighbours of the boundary are needed to pick the nearer one
    for trim in (low - 1, low):
        if 0 <= trim <= 15 and trim not in spans:
            spans[trim] = ramp_span(corner, trim, fast, Path(workdir) / f"trim{trim}")
            log(f"* trim {trim}: span {spans[trim].span:.1f} samples")
    best = min(spans, key=lambda trim: abs(spans[trim].span - target))
    return best, spans[best]


def shift_figures(held_plain, held_shifted):
    """Flatness and size of the shift between two ramps sampled at the same instants.

    Only samples where the plain ramp lies between trips 1 and 31 count.
    """
    count = min(len(held_plain), len(held_shifted))
    plain = np.asarray(held_plain[:count])
    shifted = np.asarray(held_shifted[:count])
    inside = (plain < TAPS[-1]) & (plain > TAPS[0])
    if inside.sum() < 10:
        raise RuntimeError("fewer than 10 samples of the plain ramp fall inside the span")
    shift = shifted[inside] - plain[inside]
    return float(np.ptp(shift) / LSB), float(np.mean(shift) / LSB)


def ramp_inl(held_plain):
    """Worst distance of the sampled plain ramp from the straight line through its
    crossings of trips 31 and 1, in LSB; the ramp must fall through both."""
    held = np.asarray(held_plain)
    index = np.arange(len(held), dtype=float)
    top = crossings(index, held, TAPS[-1], rising=False)
    bottom = crossings(index, held, TAPS[0], rising=False)
    if len(top) == 0 or len(bottom) == 0:
        raise RuntimeError("the plain ramp does not cross both end trips")
    inside = (index > top[0]) & (index < bottom[0])
    line = TAPS[-1] + (TAPS[0] - TAPS[-1]) * (index[inside] - top[0]) / (bottom[0] - top[0])
    return float(np.max(np.abs(held[inside] - line)) / LSB)


def pair_controls(vdd, period, start_cycle, reset_cycles, ramp_cycles, edge=50e-12):
    """Ramp controls of one plain and one shifted ramp in the logic's timing.

    Returns PWL points for ramp_reset, ramp_on and ramp_step, and the two release times.
    """
    reset, on, step = [(0, vdd)], [(0, 0)], [(0, 0)]
    releases = []
    time = start_cycle * period
    for shifted in (False, True):
        release = time + reset_cycles * period
        end = release + ramp_cycles * period
        releases.append(release)
        reset += [(release, vdd), (release + edge, 0), (end, 0), (end + edge, vdd)]
        on += [(release, 0), (release + edge, vdd), (end, vdd), (end + edge, 0)]
        if shifted:
            rise = release + 2 * period
            step += [(rise, 0), (rise + edge, vdd), (end, vdd), (end + edge, 0)]
        time = end
    return reset, on, step, releases, time


def pwl(points):
    return "pwl(" + " ".join(f"{time:.6g} {value:.6g}" for time, value in points) + ")"


def command_main(main, name):
    """Runs a command bench's main; a failed simulation or measurement exits non-zero."""
    try:
        main()
    except (RuntimeError, ValueError) as error:
        print(f"{name} bench failed: {error}", file=sys.stderr)
        sys.exit(1)
