"""Trip sweep: each comparator's trip point as the held node's voltage at the rising edge of phc.

Each group of comparators (a slice, or the top segment) runs in an ngspice process of its
own, with the clocks and its own copy of the sampler. The copy's held node carries the
converter's whole held load, the group's own comparators and the other first stages, so
that the switch charge lands on the same capacitance as in the converter. Within one
transient the input is found by bisection for each comparator of the group in turn: the
run stops after each decision, the input source is altered, and the run resumes.
"""

import re
import time
from pathlib import Path

import numpy as np

from rimtrip import bench

# taps of each group; the seven slices and the top segment, as in rimtrip_adc
GROUPS = [tuple(range(4 * slice + 1, 4 * slice + 5)) for slice in range(7)] + [(29, 30, 31)]
# taps swept once more through the whole converter; every other group's first trip takes the
# difference between copy and converter interpolated in tap between them (at tt it runs from
# +0.68 mV at tap 1 to -1.67 mV at tap 29, nearly straight: failure note "CI over its time limit")
REFERENCE_TAPS = (1, 13, 29)

# The sampler's pump starts from the operating point. At ss the boosted gate is within 5 % by 13
# cycles, but with 16 cycles the first trial of tap 29 read held 67 mV below its level and the top
# group's trips came out 32 and 3 mV low (CI run of 84f195e); from 24 cycles on
# they no longer moved (0.948829 V at 24 and 28). 28 cycles (140 ns) also cover the start-up
# testbench's 134.4 ns at ss from 0 V (CI run of 48e0429). The round-robin order leaves the fine steps of every trip to the second
# half of the run.
START_CYCLES = 28
# 9 halvings of 25.6 mV leave 0.05 mV
STEPS = 9
WINDOW = 0.0128
# a trip at the rising edge of phc lies 11.8 mV below to 4.1 mV above its tap over the corners
# (copy sweeps of the CI run of f7a2f24), so the search is centred 4 mV below the tap
TRIP_GUESS = 0.004
# held at phc's rise lies within a few mV of the level tried once the sampler has settled, so a
# trip farther than this outside the levels tried comes from a trial that had not
UNSETTLED = 0.005
# a trial follows one sample higher by a quarter LSB, as on the fast ramp, whose 128 samples
# cross a code in about 4; the model bench's trips are this same sweep
SAMPLES_PER_LSB = 4
# clock pins of the comparators that a group leaves out, about 7 fF each, and their eq pins (one
# inv_1 input)
PHC_PIN_LOAD = 7e-15
EQ_PIN_LOAD = 3e-15

TRIP = re.compile(r"^trip(\d+)\s*=\s*(\S+)\s*$", re.M)
UNSEEN = re.compile(r"^unseen(\d+)\s*$", re.M)


def group_deck(corner, taps, options, approach):
    """The deck of one group: clocks, a sampler copy, the held load and the bisection.

    Each trial takes two samples, the first approach volts above the level tried, as the
    sample before it on a falling ramp, and the second at the level, which is judged.
    """
    vdd, period = corner.vdd, 1 / corner.fclk
    half = vdd / 2
    top_segment = taps[0] == 29
    own_units = set() if top_segment else set(taps)

    lines = [bench.deck_head(corner, f"trip sweep of taps {taps[0]} to {taps[-1]}", options),
             f"vdd vdd 0 {vdd}",
             f"vddb vddb 0 {vdd}"]
    lines += bench.reference_lines(corner)

    # ladder outside the group
    for unit in range(1, 33):
        if unit in own_units:
            continue
        top = "refp" if unit == 32 else f"tap{unit}"
        lines.append(f"xunit{unit} tap{unit - 1} {top} 0 rppd w=6u l=0.9u b=0")

    # first stages of the other comparators, each four with their bias generator
    for group in range(8):
        if group == (taps[0] - 1) // 4:
            continue
        lines += [f"xbiasr{group} vdd bias{group} 0 rppd w=0.5u l=30u b=5",
                  f"xbiasd{group} bias{group} bias{group} 0 0 sg13_lv_nmos w=2u l=1u ng=1 "
                  "as=0.68p ad=0.68p ps=4.68u pd=4.68u"]
    for tap in range(1, 32):
        if tap in taps:
            continue
        lines.append(f"xinput{tap} vdd 0 held tap{tap} pre_p{tap} pre_n{tap} bias{(tap - 1) // 4} "
                     f"{bench.LOAD_CELL}")

    # the group's own comparators
    if top_segment:
        lines += ["xbiasr7 vdd bias7 0 rppd w=0.5u l=30u b=5",
                  "xbiasd7 bias7 bias7 0 0 sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u"]
        for position, tap in enumerate(taps, 1):
            lines.append(f"xcomp{tap} vdd 0 phc eq held tap{tap} q{position} bias7 rimtrip_comparator")
    else:
        lines.append(f"xslice vdd 0 phc eq held tap{taps[0] - 1} tap{taps[-1]} q1 q2 q3 q4 rimtrip_slice")
    for position in range(1, len(taps) + 1):
        lines += [f"xnext{position} d{position} q{position} vddb 0 sg13g2_buf_1",
                  f"xroute{position} q{position} 0 cparasitic c=10f"]

    # wire of held as in rimtrip_adc, and the clock pins left out
    lines += ["xwheld held 0 cparasitic c=90f",
              f"xwphc phc 0 cparasitic c={(31 - len(taps)) * PHC_PIN_LOAD:.3g}",
              f"xweq eq 0 cparasitic c={(31 - len(taps)) * EQ_PIN_LOAD:.3g}"]

    # clocks and the sampler copy, converting from vin
    lines += [f"vclk clk_s 0 pulse(0 {vdd} {period / 2} 50p 50p {period / 2 - 50e-12} {period})",
              "xbclk clk clk_s vddb 0 sg13g2_buf_4",
              "xclocks vdd 0 clk phc trk trk_b eq rimtrip_clocks",
              "vsel sel_s 0 0",
              "xbsel sel sel_s vddb 0 sg13g2_buf_1",
              f"vramp ramp_s 0 {vdd}",
              "xrramp ramp_s ramp 0 rppd w=10u l=0.5u b=0",
              f"vin vin_s 0 dc {bench.TAPS[taps[0] - 1]:.6f}",
              "xrin vin_s vin 0 rppd w=10u l=0.5u b=0",
              "xsampler vdd 0 vin ramp held sel trk trk_b rimtrip_sampler"]

    return "\n".join(lines + bisection(taps, vdd, period, approach, "held", "phc",
                                       [f"q{position}" for position in range(1, len(taps) + 1)])) + "\n"


def bisection(taps, vdd, period, approach, held, phc, outputs):
    """Control lines that find each trip of taps in turn by bisection on the source vin."""
    half = vdd / 2
    trials = len(taps) * STEPS
    stop = period * (START_CYCLES + 2 * trials) + 0.2e-9
    control = [f".save v({held}) v({phc}) " + " ".join(f"v({node})" for node in outputs),
               ".control",
               f"let low = vector({len(taps)})",
               f"let high = vector({len(taps)})",
               f"let held_low = vector({len(taps)})",
               f"let held_high = vector({len(taps)})",
               f"let seen_low = vector({len(taps)}) * 0",
               f"let seen_high = vector({len(taps)}) * 0"]
    for position, tap in enumerate(taps):
        centre = bench.TAPS[tap - 1] - TRIP_GUESS
        control += [f"let low[{position}] = {centre - WINDOW:.6f}",
                    f"let high[{position}] = {centre + WINDOW:.6f}"]
    control += [f"let start_time = {START_CYCLES * period + 0.1e-9:.6g}",
                f"stop when time > {START_CYCLES * period + 0.1e-9:.6g}",
                f"tran 20p {stop:.6g} 0 50p",
                "let trial = 0",
                f"while trial < {trials}",
                f"  let position = trial % {len(taps)}",
                "  let level = (low[position] + high[position]) / 2",
                f"  let before = level + {approach:.6g}",
                "  alter vin dc = $&before",
                "  delete all",
                f"  let until = start_time + trial * {2 * period:.6g} + {period:.6g}",
                "  stop when time > $&until",
                "  resume",
                "  alter vin dc = $&level",
                "  delete all",
                f"  let until = start_time + (trial + 1) * {2 * period:.6g}",
                "  stop when time > $&until",
                "  resume",
                "  let last = length(time) - 1",
                f"  meas tran held_edge find v({held}) when v({phc})={half:.4f} rise=last"]

    # the comparator judged in this trial
    for position, node in enumerate(outputs):
        control += [f"  if position = {position}",
                    f"    let decided = v({node})[last]",
                    "  end"]
    control += [f"  if decided > {half:.4f}",
                "    let high[position] = level",
                "    let held_high[position] = held_edge",
                "    let seen_high[position] = 1",
                "  else",
                "    let low[position] = level",
                "    let held_low[position] = held_edge",
                "    let seen_low[position] = 1",
                "  end",
                "  let trial = trial + 1",
                "end"]
    for position in range(len(taps)):
        control += [f"let trip = (held_low[{position}] + held_high[{position}]) / 2",
                    f"if seen_low[{position}] * seen_high[{position}] = 0",
                    f"  echo unseen{position}",
                    "end",
                    f'echo "trip{position} = $&trip"']
    return control + [".endc", ".end"]


def replica_deck(corner, taps, options, approach):
    """The same search through the whole rimtrip_adc converting from vin, for any taps."""
    vdd, period = corner.vdd, 1 / corner.fclk
    lines = [bench.deck_head(corner, f"trip sweep of taps {taps[0]} to {taps[-1]} through rimtrip_adc", options),
             f"vdd vdd 0 {vdd}",
             f"vddb vddb 0 {vdd}",
             f"vrefp refp_s 0 {corner.refp}",
             f"vrefn refn_s 0 {corner.refn}",
             "xrrefp refp_s refp 0 rppd w=10u l=0.5u b=0",
             "xrrefn refn_s refn 0 rppd w=10u l=0.5u b=0",
             f"vclk clk_s 0 pulse(0 {vdd} {period / 2} 50p 50p {period / 2 - 50e-12} {period})",
             "xbclk clk clk_s vddb 0 sg13g2_buf_4",
             f"vin vin_s 0 dc {bench.TAPS[taps[0] - 1]:.6f}",
             "xrin vin_s vin 0 rppd w=10u l=0.5u b=0",
             # converting: the ramp sits in reset and the mux passes vin
             f"vhigh high_s 0 {vdd}",
             "vlow low_s 0 0"]
    controls = {"sel": "low_s", "on": "low_s", "reset": "high_s", "step": "low_s", "fast": "high_s",
                "trim0": "low_s", "trim1": "low_s", "trim2": "low_s", "trim3": "low_s"}
    lines += [f"xb{node} {node} {source} vddb 0 sg13g2_buf_1" for node, source in controls.items()]
    for tap in range(1, 32):
        lines += [f"xnext{tap} dn{tap} d{tap} vddb 0 sg13g2_buf_1",
                  f"xroute{tap} d{tap} 0 cparasitic c=10f"]
    outputs = " ".join(f"d{tap}" for tap in range(1, 32))
    lines.append(f"xadc vdd 0 refp refn vin clk sel on reset step fast trim0 trim1 trim2 trim3 {outputs} rimtrip_adc")
    return "\n".join(lines + bisection(taps, vdd, period, approach, "xadc.held", "xadc.phc",
                                       [f"d{tap}" for tap in taps])) + "\n"


def parse_trips(log, taps):
    """Trip voltages of one group from its log; a trip not bracketed or not printed raises."""
    unseen = [taps[int(position)] for position in UNSEEN.findall(log)]
    if unseen:
        raise RuntimeError(f"the input search did not bracket the trip of tap {unseen[0]}")
    found = {int(position): float(value) for position, value in TRIP.findall(log)}
    if sorted(found) != list(range(len(taps))):
        raise RuntimeError(f"the sweep of taps {taps[0]} to {taps[-1]} printed trips {sorted(found)}")
    trips = [found[position] for position in range(len(taps))]
    for tap, trip in zip(taps, trips):
        off = trip - (bench.TAPS[tap - 1] - TRIP_GUESS)
        if abs(off) > WINDOW + UNSETTLED:
            raise RuntimeError(f"the trip of tap {tap} lies {off * 1e3:+.1f} mV from its search centre, "
                               "outside the levels tried: a trial's held node had not settled")
    return trips


def jobs(corner, workdir, samples_per_lsb=SAMPLES_PER_LSB, options=bench.LONG_OPTIONS, groups=GROUPS):
    """(deck, folder) of every group, approached as a ramp of samples_per_lsb approaches a trip."""
    approach = bench.LSB / samples_per_lsb
    return [(group_deck(corner, taps, options, approach), Path(workdir) / f"taps{taps[0]}") for taps in groups]


def reference_job(corner, workdir, samples_per_lsb=SAMPLES_PER_LSB, options=bench.LONG_OPTIONS):
    """(deck, folder) of the sweep of REFERENCE_TAPS through the whole converter."""
    return replica_deck(corner, REFERENCE_TAPS, options, bench.LSB / samples_per_lsb), Path(workdir) / "reference"


def referred(copies, reference_log, log=print):
    """Trip points of the copies, each group moved by the difference between the whole converter
    and the copies at its first tap, swept at REFERENCE_TAPS and interpolated in tap between them."""
    reference = parse_trips(reference_log, REFERENCE_TAPS)
    trips = np.array(copies, dtype=float)
    differences = [through_converter - trips[tap - 1] for tap, through_converter in zip(REFERENCE_TAPS, reference)]
    for tap, difference in zip(REFERENCE_TAPS, differences):
        log(f"* tap {tap}: copy against the whole converter {-difference * 1e3:+.3f} mV")
    for taps in GROUPS:
        difference = float(np.interp(taps[0], REFERENCE_TAPS, differences))
        trips[taps[0] - 1:taps[-1]] += difference
    return trips


def collect(results, groups=GROUPS, log=print):
    """The 31 trip points in V at the held node from the groups' (log, CPU seconds)."""
    if len(results) != len(groups):
        raise RuntimeError(f"{len(results)} sweep results for {len(groups)} groups")
    trips = {}
    for taps, (text, seconds) in zip(groups, results):
        for tap, value in zip(taps, parse_trips(text, taps)):
            trips[tap] = value
        log(f"* trip sweep of taps {taps[0]} to {taps[-1]}: {seconds / 60:.1f} CPU minutes")
    if sorted(trips) != list(range(1, 32)):
        raise RuntimeError(f"the sweep found {len(trips)} of 31 trip points")
    return np.array([trips[tap] for tap in range(1, 32)])


def write(path, trips, header="trip point: tap, held node at the rising edge of phc (V)"):
    np.savetxt(path, np.column_stack([np.arange(1, len(trips) + 1), trips]), fmt=["%d", "%.7f"], header=header)


# The model bench takes the converter bench's copy sweep at the same corner, which is the same
# deck, when the converter bench runs beside it in one sign-off run. The converter bench leaves
# PENDING in its sweep folder when it starts, and COPIES or FAILED when its copies have ended; if it
# stops before its sweep starts it takes PENDING away, and the model bench sweeps the copies itself.
# A failed sweep is not run again by the model bench: ngspice gives the same run the same end.
PENDING = "copies.pending"
COPIES = "copies.txt"
FAILED = "copies.failed"
POLL_SECONDS = 10
POLLS = 1620


def shared_folder(workdir, bench_name="converter"):
    """The converter bench's sweep folder at the same corner in the same run."""
    workdir = Path(workdir)
    return workdir.parent.parent / bench_name / workdir.name / "sweep"


def published_header(corner):
    return f"corner {corner.name} fclk {corner.fclk:.6g} approach {bench.LSB / SAMPLES_PER_LSB:.6g}"


def announce(folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / PENDING).write_text("copy sweep running\n")


def withdraw(folder):
    """The converter bench stopped before its sweep: the model bench sweeps its own copies."""
    (Path(folder) / PENDING).unlink(missing_ok=True)


def publish(folder, corner, trips):
    """Writes the copies' trip points for the model bench, with the corner they belong to."""
    part = Path(folder) / (COPIES + ".part")
    write(part, trips, header=published_header(corner))
    part.rename(Path(folder) / COPIES)


def refuse(folder, reason):
    Path(folder).mkdir(parents=True, exist_ok=True)
    (Path(folder) / FAILED).write_text(reason + "\n")


def read_published(path, corner):
    """Trip points that publish wrote for this corner; anything else raises."""
    text = Path(path).read_text()
    first = text.splitlines()[0] if text else ""
    expected = "# " + published_header(corner)
    if first != expected:
        raise RuntimeError(f"{path} was written for '{first}', not '{expected}'")
    data = np.loadtxt(path, ndmin=2)
    if data.shape != (31, 2) or list(data[:, 0].astype(int)) != list(range(1, 32)) or not np.all(np.isfinite(data[:, 1])):
        raise RuntimeError(f"{path} does not hold 31 trip points")
    return data[:, 1]


def wait_for_published(folder, corner, polls=POLLS, wait=POLL_SECONDS, sleep=time.sleep):
    """The converter bench's copies at this corner: None when it runs no sweep here, else the 31
    trips; a failed sweep, or one still pending after polls checks, raises."""
    folder = Path(folder)
    for _ in range(polls):
        if (folder / COPIES).exists():
            return read_published(folder / COPIES, corner)
        if (folder / FAILED).exists():
            raise RuntimeError(f"the converter bench's copy sweep failed: {(folder / FAILED).read_text().strip()}")
        if not (folder / PENDING).exists():
            return None
        sleep(wait)
    raise RuntimeError(f"the converter bench's copy sweep in {folder} had not ended after {polls} checks")
