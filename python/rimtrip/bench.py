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

# the comparator's first stage, which is all of it that the held node sees
LOAD_CELL = "rimtrip_comparator_input"

# room below trip 1 for the shifted ramp, which lies about 2 LSB above the plain one
SHIFT_ALLOWANCE = 3 * LSB

# The long runs, the converter's ramps, the model bench's slow pair and every trip sweep, run at
# reltol 1e-3, about 0.44 times the CPU of 1e-4 a cycle. ngspice sets trtol to xtrtol, 1 by
# default, once an XSPICE instance is in the deck, which doubles the time points of the analog part, so xtrtol is put back to ngspice's
# own trtol of 7. Without cshunt, Newton failed at 1e-3 where the sampler's pump and switch gate
# move (at ss about 1.1 ns after a falling clock edge, at ff 1.0 ns after a rising one) and the
# run stopped with "Timestep too small"; 0.01 fF from every node to ground, a fiftieth of the
# smallest wire estimate in the netlists, let those runs converge (failure note "CI over its time
# limit"). On the fast pair at ff, 1e-3 moved held by 0.11 mV against 1e-4 and the shift flatness
# by 0.0012 LSB (reference page "Ramp generator", tolerance table).
LONG_OPTIONS = ".options reltol=1e-3 method=gear rshunt=1e12 cshunt=1e-17 xtrtol=7"
# The ramps' largest time step, as in the trip sweeps. With ngspice's own limit of the printing
# step (1 ns) a whole-converter run took one step of 0.12 ns across phc's rising edge at ss, as all
# 31 latches regenerate, and could not leave it at any smaller step ("Timestep too small"); with
# 50 ps the same deck ran through, at 1.17 times the CPU a cycle at tt (failure note "Converter
# bench: time step too small after the clocks' change").
MAX_STEP = 50e-12


def long_options(reltol):
    """LONG_OPTIONS with another reltol; options that no longer hold reltol=1e-3 raise."""
    if "reltol=1e-3 " not in LONG_OPTIONS:
        raise RuntimeError(f"the long runs' options no longer hold reltol=1e-3: {LONG_OPTIONS}")
    return LONG_OPTIONS.replace("reltol=1e-3 ", f"reltol={reltol} ")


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


def held_load(node):
    """The load that the held node carries in the converter.

    The ladder runs from tap0 to refp, so the caller feeds both ends. Each comparator
    sees held through its first stage only, and every four share a bias generator as
    in a slice.
    """
    lines = []
    for unit in range(1, 33):
        top = "refp" if unit == 32 else f"tap{unit}"
        lines.append(f"xunit{unit} tap{unit - 1} {top} 0 rppd w=6u l=0.9u b=0")
    for group in range(8):
        lines += [f"xbiasr{group} vdd bias{group} 0 rppd w=0.5u l=30u b=5",
                  f"xbiasd{group} bias{group} bias{group} 0 0 sg13_lv_nmos w=2u l=1u ng=1 "
                  "as=0.68p ad=0.68p ps=4.68u pd=4.68u"]
    for tap in range(1, 32):
        lines.append(f"xinput{tap} vdd 0 {node} tap{tap} pre_p{tap} pre_n{tap} bias{(tap - 1) // 4} "
                     f"{LOAD_CELL}")
    lines.append(f"xwheld {node} 0 cparasitic c=90f")
    return lines


def reference_lines(corner):
    """refp and the bottom of the ladder (tap0), each through about 10 Ohm of package."""
    return [f"vrefp refp_s 0 {corner.refp}",
            f"vrefn refn_s 0 {corner.refn}",
            "xrrefp refp_s refp 0 rppd w=10u l=0.5u b=0",
            "xrrefn refn_s tap0 0 rppd w=10u l=0.5u b=0"]


def ramp_deck(corner, trim, fast, tstop, step=False):
    """The ramp alone, released once, loaded with the held node's load; with step, the
    step capacitor's bottom plate rises two cycles after release as in a shifted ramp.

    Held joins the ramp in every track phase and takes its share of the charge each
    sample, so here the first stages sit on the ramp node itself. Without the clocks
    the run takes long steps and costs seconds.
    """
    vdd = corner.vdd
    period = 1 / corner.fclk
    release = 16 * period
    bits = trim_bits(trim)
    lines = [deck_head(corner, "ramp trim trial"), f"vdd vdd 0 {vdd}"]
    lines += reference_lines(corner)
    lines += [f"vrst rst_s 0 pwl(0 {vdd} {release} {vdd} {release + 50e-12} 0)",
              f"von on_s 0 pwl(0 0 {release} 0 {release + 50e-12} {vdd})",
              "xbrst rst rst_s vdd 0 sg13g2_buf_1",
              "xbon on on_s vdd 0 sg13g2_buf_1",
              f"vfast fast 0 {vdd if fast else 0}"]
    rise = release + 2 * period
    level = vdd if step else 0
    lines += [f"vstep step_s 0 pwl(0 0 {rise} 0 {rise + 50e-12} {level})",
              "xbstep step step_s vdd 0 sg13g2_buf_1"]
    lines += [f"vtrim{bit} trim{bit} 0 {vdd * value}" for bit, value in enumerate(bits)]
    lines += ["xramp vdd 0 refp ramp on rst step fast trim0 trim1 trim2 trim3 rimtrip_ramp"]
    lines += held_load("ramp")
    lines += [".save v(ramp)",
              f".tran {period} {tstop}",
              ".control",
              f"stop when v(ramp) < {TAPS[0] - SHIFT_ALLOWANCE - LSB:.4f}",
              "run",
              "wrdata trial.txt v(ramp)",
              ".endc",
              ".end"]
    return "\n".join(lines) + "\n", release


@dataclass(frozen=True)
class Trial:
    span: float
    bottom_cycles: float
    shifted_bottom_cycles: float

    def crossing(self, shifted, share):
        """Cycles to allow from release to trip 1 for the plain or the shifted ramp, with a
        share of margin, because with the sampler and the clocks the ramp gets there later
        than in the trial; a trial that never got there raises."""
        cycles = self.shifted_bottom_cycles if shifted else self.bottom_cycles
        if not np.isfinite(cycles):
            raise RuntimeError(f"the trim trial never reached trip 1 for the {'shifted' if shifted else 'plain'} ramp")
        return int(np.ceil(cycles * (1 + share)))


def ramp_span(corner, trim, fast, workdir):
    """Span of one trim setting, and the cycles from release to trip 1 for either ramp.

    The shifted ramp lies alpha higher, so it reaches trip 1 when the plain one reaches
    SHIFT_ALLOWANCE below it.
    """
    period = 1 / corner.fclk
    tstop = (900 if fast else 3000) * period
    deck, release = ramp_deck(corner, trim, fast, tstop)
    run_ngspice(deck, workdir)
    time, signals = read_columns(Path(workdir) / "trial.txt", 1)
    ramp = signals[:, 0]
    top = crossings(time, ramp, TAPS[-1], rising=False)
    bottom = crossings(time, ramp, TAPS[0], rising=False)
    below = crossings(time, ramp, TAPS[0] - SHIFT_ALLOWANCE, rising=False)
    if len(top) == 0 or len(bottom) == 0 or len(below) == 0:
        return Trial(float("inf"), float("inf"), float("inf"))
    return Trial(span_samples(top[0], bottom[0], corner.fclk), (bottom[0] - release) * corner.fclk,
                 (below[0] - release) * corner.fclk)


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


def trimmed(corner, fast, log=print):
    """The trim whose span is nearest 128 (fast) or 512 (slow) samples, and its trial."""
    trim, trial = trim_search(corner, fast, 128 if fast else 512, corner.workdir / "trim", log)
    log(f"* trim {trim} chosen, ramp span {trial.span:.1f} samples with the held node's load")
    return trim, trial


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


def ramp_controls(vdd, period, start_cycle, reset_cycles, ramp_cycles, shifted=(False, True),
                  edge=50e-12):
    """Ramp controls in the logic's timing for a sequence of ramps, plain or shifted.

    The default is one pair. Returns PWL points for ramp_reset, ramp_on and ramp_step,
    the release times and the end of the last ramp.
    """
    reset, on, step = [(0, vdd)], [(0, 0)], [(0, 0)]
    releases = []
    time = start_cycle * period
    for kind in shifted:
        release = time + reset_cycles * period
        end = release + ramp_cycles * period
        releases.append(release)
        reset += [(release, vdd), (release + edge, 0), (end, 0), (end + edge, vdd)]
        on += [(release, 0), (release + edge, vdd), (end, vdd), (end + edge, 0)]
        if kind:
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
