"""Converter bench: the whole rimtrip_adc on transistors with the logic in d_cosim, one fast pair.

The plain and the shifted ramp run as two ngspice processes at once, each from power-up
with the logic in the one-ramp mode of its kind. Run through signoff (command bench) or
as ``python3 -m rimtrip.converter`` with the SIGNOFF_* variables set. Prints its figures
as ``name = number``.
"""

from concurrent.futures import ProcessPoolExecutor

import numpy as np

from rimtrip import bench, cosim, model, trip_figures, trip_sweep
from rimtrip.solver import SolverError, solve
from rimtrip.spice import timed_run

PRE_CYCLES = 4
RESET_CYCLES = 32
ZERO_RUN = 8
# the last window sample is counted three edges after it is taken, and busy falls then
PIPELINE_CYCLES = 4
MARGIN_CYCLES = 6
# the converter's ramp reaches trip 1 2 % (200 MS/s) to 5.7 % (300 MS/s) later than its trial
MARGIN_SHARE = 0.08
READ_STEP = 1e-9
# a sample's code leaves the encoder two edges after its own and is read half a period later
CODE_LATENCY = 2.5
LOGIC_FROM_RUN = "../logic/rimtrip_cosim.vvp"
COMPARED_RATE = 200e6
TIMEOUT = 9000

# logic ramps input of each one-ramp run
RAMPS = {"plain": 1, "shifted": 2}

# logic outputs that drive the macro, through kit buffers as the routed logic would
DRIVEN = {"ramp_reset": "reset", "ramp_on": "on", "ramp_step": "step", "ramp_fast": "fast",
          "sel_ramp": "sel", "ramp_trim0": "trim0", "ramp_trim1": "trim1",
          "ramp_trim2": "trim2", "ramp_trim3": "trim3"}

# logic outputs that only the bench reads, taken from the event nodes
WATCHED = ["busy_q"] + [f"code{bit}_q" for bit in range(5)] + [f"hist_data{bit}_q" for bit in range(16)]

SAVED = ["held", "phc", "reset_l", "vdd_i", "refp_i", "refn_i"]
SAVES = ["v(xadc.held)", "v(xadc.phc)", "v(reset_l)", "i(vdd)", "i(vrefp)", "i(vrefn)"]


def clock_points(vdd, period, cycles, edge=50e-12):
    points = [(0, 0)]
    for cycle in range(cycles):
        rise = (cycle + 0.5) * period
        fall = (cycle + 1) * period
        points += [(rise, 0), (rise + edge, vdd), (fall, vdd), (fall + edge, 0)]
    return points


def run_cycles(trial, kind):
    """Cycles from power-up to the end of one ramp's run, from the trim trial at the real load."""
    return PRE_CYCLES + RESET_CYCLES + trial.crossing(kind == "shifted", MARGIN_SHARE) + ZERO_RUN + PIPELINE_CYCLES + \
        MARGIN_CYCLES


def converter_deck(corner, trim, cycles, vvp, kind):
    vdd, period = corner.vdd, 1 / corner.fclk
    run_end = cycles * period
    read_start = run_end + 5e-9
    tstop = read_start + 32 * READ_STEP
    trim_bits = bench.trim_bits(trim)
    ramps_bits = [(RAMPS[kind] >> bit) & 1 for bit in range(2)]
    first_bin = 32 if kind == "shifted" else 0

    lines = [bench.deck_head(corner, f"converter {kind} ramp", bench.LONG_OPTIONS),
             f"vdd vdd 0 {vdd}",
             f"vddb vddb 0 {vdd}",
             f"vrefp refp_s 0 {corner.refp}",
             f"vrefn refn_s 0 {corner.refn}",
             # the reference pins see about 10 Ohm of package and board
             "xrrefp refp_s refp 0 rppd w=10u l=0.5u b=0",
             "xrrefn refn_s refn 0 rppd w=10u l=0.5u b=0",
             "vin vin 0 0.76",
             f"vclk clk_s 0 {bench.pwl(clock_points(vdd, period, cycles))}",
             "xbclk clk clk_s vddb 0 sg13g2_buf_4",
             f"vrst rst_s 0 {bench.pwl([(0, 0), (1.2 * period, 0), (1.2 * period + 50e-12, vdd)])}",
             f"vstart start_s 0 {bench.pwl([(0, 0), (2.2 * period, 0), (2.2 * period + 50e-12, vdd), (3.2 * period, vdd), (3.2 * period + 50e-12, 0)])}",
             f"vhigh high_s 0 {vdd}",
             "vlow low_s 0 0"]

    # the selected histogram is read back bin by bin after the clock stops
    for bit in range(6):
        points = [(0, 0)]
        for index in range(32):
            level = vdd * (((first_bin + index) >> bit) & 1)
            time = read_start + index * READ_STEP
            points += [(time, points[-1][1]), (time + 50e-12, level)]
        lines.append(f"vaddr{bit} addr{bit}_s 0 {bench.pwl(points)}")

    # logic inputs through bridges with a 50 ps edge and delay
    inputs = []
    for name in cosim.INPUTS:
        if name == "clk":
            inputs.append("clk")
        elif name == "rst_n":
            inputs.append("rst_s")
        elif name == "start":
            inputs.append("start_s")
        elif name in ("fast", "single"):
            inputs.append("high_s")
        elif name.startswith("trim["):
            inputs.append("high_s" if trim_bits[int(name[5:-1])] else "low_s")
        elif name.startswith("ramps["):
            inputs.append("high_s" if ramps_bits[int(name[6:-1])] else "low_s")
        elif name.startswith("hist_addr["):
            inputs.append(f"addr{name[10:-1]}_s")
        elif name.startswith("d["):
            inputs.append(f"d{int(name[2:-1]) + 1}")
        else:
            raise ValueError(f"no bench node for logic input {name}")
    digital = [f"{node}_d" for node in inputs]
    lines.append(f"abridge_in [{' '.join(inputs)}] [{' '.join(digital)}] tobit")
    lines.append(f".model tobit adc_bridge in_low={vdd / 2} in_high={vdd / 2} rise_delay=50p fall_delay=50p")

    # ngspice lowers the case of the whole line, so the simulation file is given by a path
    # from the run folder in lower case, never by its absolute path, which holds the corner's name
    outputs = [name.replace("[", "").replace("]", "") + "_q" for name in cosim.OUTPUTS]
    lines.append(f"alogic [{' '.join(digital)}] [{' '.join(outputs)}] logic")
    lines.append(f'.model logic d_cosim simulation="ivlng" sim_args=["{vvp}"] delay=50p')

    sources = [f"{name}_q" for name in DRIVEN]
    targets = [f"{node}_l" for node in DRIVEN.values()]
    lines.append(f"abridge_out [{' '.join(sources)}] [{' '.join(targets)}] tovolt")
    lines.append(f".model tovolt dac_bridge out_low=0 out_high={vdd} t_rise=50p t_fall=50p")
    for node in DRIVEN.values():
        lines.append(f"xb{node} {node} {node}_l vddb 0 sg13g2_buf_1")

    dlist = " ".join(f"d{k}" for k in range(1, 32))
    lines += [f"xadc vdd 0 refp refn vin clk sel on reset step fast trim0 trim1 trim2 trim3 {dlist} rimtrip_adc",
              ".save " + " ".join(SAVES),
              f".tran 1n {tstop} 0 {bench.MAX_STEP:g}",
              ".control",
              "run",
              "wrdata converter.txt " + " ".join(SAVES),
              "eprvcd " + " ".join(WATCHED) + " > logic.vcd",
              ".endc",
              ".end"]
    return "\n".join(lines) + "\n", read_start


def analyse_ramp(time, columns, logic, corner, read_start):
    """Samples, codes, histogram and power of one ramp's run.

    logic maps each watched event node to its changes, as cosim.read_vcd gives them.
    """
    vdd, period = corner.vdd, 1 / corner.fclk
    signal = dict(zip(SAVED, columns.T))
    half = vdd / 2

    releases = bench.crossings(time, signal["reset_l"], half, rising=False)
    if len(releases) != 1:
        raise RuntimeError(f"expected one ramp release, saw {len(releases)}")
    release = releases[0]
    ends = bench.crossings(time, signal["reset_l"], half, rising=True)
    ends = ends[ends > release]
    if len(ends) == 0:
        raise RuntimeError("the ramp never ended before the run stopped: the run was sized too short")
    end = ends[0]
    missing = [name for name in WATCHED if name not in logic]
    if missing:
        raise RuntimeError(f"the logic record lacks {', '.join(missing)}")
    busy = cosim.values_at(logic["busy_q"], np.array([release, read_start]))
    if busy[0] != 1:
        raise RuntimeError("the logic was not busy when the ramp was released")
    if busy[1] != 0:
        raise RuntimeError("the self-test was still busy when the run stopped: the run was sized too short")

    # A sample's code is registered on the second rising clock edge after its phc edge and
    # holds for one period, so 1.5 periods after phc reads that sample's own code.
    sample_edges = bench.crossings(time, signal["phc"], half, rising=True)
    instants = sample_edges[(sample_edges > release) & (sample_edges < end)]
    held = np.interp(instants, time, signal["held"])
    code_bits = [cosim.values_at(logic[f"code{bit}_q"], instants + CODE_LATENCY * period) for bit in range(5)]
    if any(np.any(bits < 0) for bits in code_bits):
        raise RuntimeError("a code bit was unknown during the ramp")
    codes = sum(bits << bit for bit, bits in enumerate(code_bits))

    read_instants = read_start + (np.arange(32) + 0.7) * READ_STEP
    hist_bits = [cosim.values_at(logic[f"hist_data{bit}_q"], read_instants) for bit in range(16)]
    if any(np.any(bits < 0) for bits in hist_bits):
        raise RuntimeError("a histogram bit was unknown at read-back")
    histogram = sum(bits << bit for bit, bits in enumerate(hist_bits))

    window = (time > release + 8 * period) & (time < end)
    if np.count_nonzero(window) < 2:
        raise RuntimeError("no time points inside the window")
    power = vdd * -signal["vdd_i"] + corner.refp * -signal["refp_i"] + corner.refn * -signal["refn_i"]
    power_mw = float(np.trapezoid(power[window], time[window]) /
                     (time[window][-1] - time[window][0]) * 1e3)
    return {"held": held, "codes": codes, "histogram": histogram, "power_mw": power_mw}


def plain_figures(plain):
    """Figures of a plain ramp run alone: codes, reversals, span and power."""
    crossing_times = np.cumsum(plain["histogram"][::-1])[::-1]
    return {"codes_seen": int(np.count_nonzero(plain["histogram"])),
            "reversals": int(np.count_nonzero(np.diff(plain["codes"][3:]) > 0)),
            "span_samples": float((crossing_times[1] - crossing_times[31]) * 32 / 30),
            "power_mw": plain["power_mw"], "held_last_v": float(plain["held"][-1])}


def combine(plain, shifted):
    """Figures of the fast pair from the analyses of its two ramps."""
    figures = {}
    figures["codes_seen"] = int(min(np.count_nonzero(plain["histogram"]),
                                    np.count_nonzero(shifted["histogram"])))
    # the first samples after release still carry codes from before the release
    figures["reversals"] = int(sum(np.count_nonzero(np.diff(ramp["codes"][3:]) > 0)
                                   for ramp in (plain, shifted)))
    figures["shift_flatness_lsb"], figures["alpha_held_lsb"] = bench.shift_figures(plain["held"],
                                                                                    shifted["held"])
    crossing_times = np.cumsum(plain["histogram"][::-1])[::-1]
    figures["span_samples"] = float((crossing_times[1] - crossing_times[31]) * 32 / 30)
    figures["power_mw"] = max(plain["power_mw"], shifted["power_mw"])
    figures["held_last_v"] = float(max(plain["held"][-1], shifted["held"][-1]))
    return figures


def main():
    corner = bench.corner_from_environment()
    work = corner.workdir

    # Off the specification's rate only codes_seen is judged (the 300 MS/s stretch), and the
    # plain ramp alone shows it, so the shifted ramp is not run there.
    compared = abs(corner.fclk - COMPARED_RATE) < 1.0
    kinds = list(RAMPS) if compared else ["plain"]
    # the model bench at this corner waits for the copies' trips instead of sweeping them again
    shared = work / "sweep"
    if compared:
        trip_sweep.announce(shared)
    try:
        trim, trial = bench.trimmed(corner, fast=True)
        cosim.compile_wrapper(work / "logic")
        jobs, read_starts, cycles = [], {}, {}
        for kind in kinds:
            cycles[kind] = run_cycles(trial, kind)
            deck, read_starts[kind] = converter_deck(corner, trim, cycles[kind], LOGIC_FROM_RUN, kind)
            jobs.append((deck, work / kind))
    except Exception:
        if compared:
            trip_sweep.withdraw(shared)
        raise

    # The model is held against the transistors at the specification's rate only, so the
    # sweep that it needs runs beside the two ramps at 200 MS/s alone. A sampler copy places
    # the trips up to 1.7 mV away from the whole converter (failure note "Trip sweep: a
    # sampler copy misses the other comparators' kick"), so the copies are referred to three
    # trips swept through the whole converter.
    sweep_jobs = trip_sweep.jobs(corner, shared) if compared else []
    reference_jobs = [trip_sweep.reference_job(corner, shared)] if compared else []
    every = jobs + sweep_jobs + reference_jobs
    with ProcessPoolExecutor(len(every), max_tasks_per_child=1) as pool:
        futures = [pool.submit(timed_run, deck, folder, TIMEOUT) for deck, folder in every]
        copy_futures = futures[len(jobs):len(jobs) + len(sweep_jobs)]
        copies = None
        if compared:
            try:
                copies = trip_sweep.collect([future.result() for future in copy_futures])
                trip_sweep.publish(shared, corner, copies)
            except Exception as error:
                trip_sweep.refuse(shared, f"the copy sweep failed: {error}")
                raise
    results = [future.result() for future in futures]
    for kind, (_, seconds) in zip(kinds, results):
        print(f"* {kind} ramp: {cycles[kind]} cycles, {seconds / 60:.1f} CPU minutes")

    ramps = {}
    for kind in kinds:
        time, columns = bench.read_columns(work / kind / "converter.txt", len(SAVED))
        logic = cosim.read_vcd(work / kind / "logic.vcd")
        ramps[kind] = analyse_ramp(time, columns, logic, corner, read_starts[kind])
    if not compared:
        figures = plain_figures(ramps["plain"])
        print(f"* the shifted ramp and the model are run at {COMPARED_RATE / 1e6:.0f} MS/s only, not at "
              f"this run's {corner.fclk / 1e6:.0f} MS/s")
        report(trim, figures)
        return
    figures = combine(ramps["plain"], ramps["shifted"])

    plain, shifted = ramps["plain"]["histogram"], ramps["shifted"]["histogram"]
    print("* plain histogram:   " + " ".join(str(count) for count in plain))
    print("* shifted histogram: " + " ".join(str(count) for count in shifted))
    for kind in RAMPS:
        print(f"* {kind} codes: " + " ".join(str(code) for code in ramps[kind]["codes"]))
    try:
        solution = solve(list(plain), list(shifted), ramps=1)
        print("* solved trip points (LSB): " + " ".join(f"{trip:.2f}" for trip in solution.trip_lsb))
        print(f"* solved alpha {solution.alpha_lsb:.3f} LSB")
    except SolverError as error:
        print(f"* solver refused one fast pair: {error}")

    reference_log, reference_seconds = results[-1]
    print(f"* trip sweep of taps {', '.join(map(str, trip_sweep.REFERENCE_TAPS))} through the whole "
          f"converter: {reference_seconds / 60:.1f} CPU minutes")
    trips = trip_sweep.referred(copies, reference_log)
    trip_sweep.write(work / "swept_trips.txt", trips)
    dnl, inl = trip_figures.static_linearity(trips)
    figures["dnl_worst_lsb"] = float(np.max(np.abs(dnl)))
    figures["inl_worst_lsb"] = float(np.max(np.abs(inl)))
    for kind in RAMPS:
        model_codes = model.codes(trips, ramps[kind]["held"], work / "model" / kind)
        count, largest = trip_figures.code_differences(model_codes, ramps[kind]["codes"])
        print(f"* {kind} ramp against the model: {count} samples differ, by {largest} codes at most")
        figures[f"model_diff_samples_{kind}"] = count
        figures["model_diff_samples"] = max(figures.get("model_diff_samples", 0), count)
        figures["model_max_code_diff"] = max(figures.get("model_max_code_diff", 0), largest)

    report(trim, figures)


def report(trim, figures):
    print(f"trim = {trim}")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    bench.command_main(main, "converter")
