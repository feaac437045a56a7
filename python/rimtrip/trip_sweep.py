"""Trip sweep: each comparator's trip point as the held node's voltage at the rising edge of phc.

Each group of comparators (a slice, or the top segment) runs in an ngspice process of its
own, with the clocks and its own copy of the sampler. The copy's held node carries the
converter's whole held load, the group's own comparators and the other first stages, so
that the switch charge lands on the same capacitance as in the converter. Within one
transient the input is found by bisection for each comparator of the group in turn: the
run stops after each decision, the input source is altered, and the run resumes.
"""

import re
from pathlib import Path

import numpy as np

from rimtrip import bench

# taps of each group; the seven slices and the top segment, as in rimtrip_adc
GROUPS = [tuple(range(4 * slice + 1, 4 * slice + 5)) for slice in range(7)] + [(29, 30, 31)]
# the first tap of every group, swept once more through the whole converter
REFERENCE_TAPS = tuple(taps[0] for taps in GROUPS)

# the pump is within 5 % by 13 cycles at ss, and the round-robin order leaves the fine steps
# of every trip to the second half of the run
START_CYCLES = 16
STEPS = 10
# 10 halvings of 51.2 mV leave 0.05 mV
WINDOW = 0.0256
# held at the edge of phc lies below its final value by the switch's dip, so a trip is about
# 8 to 10 mV below its tap there at tt
PEDESTAL_GUESS = 0.009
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
        centre = bench.TAPS[tap - 1] - PEDESTAL_GUESS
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
    return [found[position] for position in range(len(taps))]


def jobs(corner, workdir, samples_per_lsb, options=bench.LONG_OPTIONS, groups=GROUPS):
    """(deck, folder) of every group, approached as a ramp of samples_per_lsb approaches a trip."""
    approach = bench.LSB / samples_per_lsb
    return [(group_deck(corner, taps, options, approach), Path(workdir) / f"taps{taps[0]}") for taps in groups]


def reference_job(corner, workdir, samples_per_lsb, options=bench.LONG_OPTIONS):
    """(deck, folder) of the sweep of REFERENCE_TAPS through the whole converter."""
    return replica_deck(corner, REFERENCE_TAPS, options, bench.LSB / samples_per_lsb), Path(workdir) / "reference"


def referred(copies, reference_log, log=print):
    """Trip points of the copies, each group moved by its first trip's difference from the
    sweep through the whole converter."""
    reference = parse_trips(reference_log, REFERENCE_TAPS)
    trips = np.array(copies, dtype=float)
    for taps, through_converter in zip(GROUPS, reference):
        difference = through_converter - trips[taps[0] - 1]
        log(f"* taps {taps[0]} to {taps[-1]}: copy against the whole converter {-difference * 1e3:+.3f} mV")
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


def write(path, trips):
    np.savetxt(path, np.column_stack([np.arange(1, len(trips) + 1), trips]), fmt=["%d", "%.7f"],
               header="trip point: tap, held node at the rising edge of phc (V)")
