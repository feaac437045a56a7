"""Model bench: the slow ramp pair and the trip sweep on transistors, then the model.

The ramp, the sampler and the clocks run the slow plain and the slow shifted ramp as two
ngspice processes at once, each from power-up, with the comparators' input stages and the
ladder as the held node's load, beside the trip sweep of the comparators. The model then
plays the two held-node curves against the swept trip points for sixteen slow pairs, with
the comparator noise estimated from .noise, and the solver's trip points are compared with
the swept ones. Run through signoff (command bench) with the SIGNOFF_* variables set.
Prints its figures as ``name = number``.
"""

from concurrent.futures import ProcessPoolExecutor

import numpy as np

from rimtrip import bench, model, noise, trip_figures, trip_sweep
from rimtrip.solver import solve
from rimtrip.spice import run_parallel, timed_run

PRE_CYCLES = 4
RESET_CYCLES = 32
MARGIN_CYCLES = 8
# the slow ramps at 200 MS/s lag their trial by 1.5 % at most (ss), and each percent costs a
# slow run about 30 CPU seconds
MARGIN_SHARE = 0.03

# The slow pair runs with the long runs' options at reltol 1e-3 and their largest time step, about
# 0.55 times the CPU a cycle of 2e-4 (first 40 cycles at tt, 2026-12-24); at 2e-4 its held node lay
# within 0.06 mV of 1e-4, at 1e-3 within 0.17 mV (tolerance table of the reference page "Ramp
# generator"). At 1e-3 it once stopped with "Timestep too small" at ss (failure note "Model bench:
# time step too small at reltol 1e-3"), and a run that stops is made again (spice.timed_run).
OPTIONS = bench.LONG_OPTIONS

KINDS = {"plain": False, "shifted": True}

PAIRS = 16
SLOW_TIMEOUT = 1536
SEED = 1
RUN_TIMEOUT = 3600 * 4

# The offset bench's figure is not visible here, so the yield draws offsets at the
# specification's bound of 4 mV, which the offset row holds.
YIELD_OFFSET_MV = 4.0
# one rppd unit of the ladder, 640 units from the kit's mismatch models (make ladder-mismatch)
LADDER_SIGMA = 0.0065
YIELD_SAMPLES = 1000
YIELD_SEED = 7


def ramp_cycles(trial, kind):
    return trial.crossing(KINDS[kind], MARGIN_SHARE) + MARGIN_CYCLES


def model_deck(corner, trim, cycles, shifted, fast=False, options=OPTIONS):
    """Ramps of the given kinds one after the other (True for shifted), from power-up."""
    vdd, period = corner.vdd, 1 / corner.fclk
    reset, on, step, releases, end = bench.ramp_controls(vdd, period, PRE_CYCLES, RESET_CYCLES, cycles,
                                                         shifted)
    bits = bench.trim_bits(trim)
    lines = [bench.deck_head(corner, "model bench ramps", options),
             f"vdd vdd 0 {vdd}",
             f"vddb vddb 0 {vdd}"]
    lines += bench.reference_lines(corner)
    lines += [f"vclk clk_s 0 pulse(0 {vdd} {period / 2} 50p 50p {period / 2 - 50e-12} {period})",
              "xbclk clk clk_s vddb 0 sg13g2_buf_4",
              "xclocks vdd 0 clk phc trk trk_b eq rimtrip_clocks",
              "vin vin 0 0.76",
              "xsampler vdd 0 vin ramp held sel trk trk_b rimtrip_sampler",
              f"vreset reset_s 0 {bench.pwl(reset)}",
              f"von on_s 0 {bench.pwl(on)}",
              f"vstep step_s 0 {bench.pwl(step)}",
              "xbreset reset reset_s vddb 0 sg13g2_buf_1",
              "xbon on on_s vddb 0 sg13g2_buf_1",
              "xbstep step step_s vddb 0 sg13g2_buf_1",
              f"vsel sel_s 0 {vdd}",
              "xbsel sel sel_s vddb 0 sg13g2_buf_1",
              f"vfast fast 0 {vdd if fast else 0}"]
    lines += [f"vtrim{bit} trim{bit} 0 {vdd * value}" for bit, value in enumerate(bits)]
    lines.append("xramp vdd 0 refp ramp on reset step fast trim0 trim1 trim2 trim3 rimtrip_ramp")
    lines += bench.held_load("held")
    lines += [".save v(held) v(phc)",
              f".tran 0.5n {end + 4 * period} 0 {bench.MAX_STEP:g}",
              ".control",
              "run",
              "wrdata model.txt v(held) v(phc)",
              ".endc",
              ".end"]
    return "\n".join(lines) + "\n", releases, end


def sampled_ramp(time, held, phc, release, end, vdd):
    """Held node at the comparator clock's rising edges from release to the ramp's end."""
    instants = bench.crossings(time, phc, vdd / 2, rising=True)
    chosen = instants[(instants > release) & (instants < end)]
    return np.interp(chosen, time, held)


def pair_jobs(corner, trim, trial, workdir, options=OPTIONS):
    """(deck, folder) of the plain and the shifted ramp, their windows and their cycles."""
    jobs, windows, cycles = [], {}, {}
    for kind in KINDS:
        cycles[kind] = ramp_cycles(trial, kind)
        deck, releases, end = model_deck(corner, trim, cycles[kind], (KINDS[kind],), options=options)
        jobs.append((deck, workdir / kind))
        windows[kind] = (releases[0], end)
    return jobs, windows, cycles


def read_pair(corner, workdir, windows):
    """Held-node samples of the plain and the shifted ramp from their runs."""
    curves = []
    for kind in KINDS:
        time, columns = bench.read_columns(workdir / kind / "model.txt", 2)
        curves.append(sampled_ramp(time, columns[:, 0], columns[:, 1], *windows[kind], corner.vdd))
    return curves


def run_pair(corner, trim, trial, workdir, options=OPTIONS, log=print):
    """The plain and the shifted ramp side by side; returns their held-node samples."""
    jobs, windows, cycles = pair_jobs(corner, trim, trial, workdir, options)
    for kind, (_, seconds) in zip(KINDS, run_parallel(jobs, timeout=3600 * 4)):
        log(f"* {kind} ramp: {PRE_CYCLES + RESET_CYCLES + cycles[kind]} cycles, {seconds / 60:.1f} CPU minutes")
    return read_pair(corner, workdir, windows)


def check_pair(plain, shifted):
    index = np.arange(len(plain), dtype=float)
    top = bench.crossings(index, plain, bench.TAPS[-1], rising=False)
    bottom = bench.crossings(index, plain, bench.TAPS[0], rising=False)
    if len(top) == 0 or len(bottom) == 0:
        raise RuntimeError("the plain ramp does not cross both end trips at the held node: the run was sized too short")
    if shifted[-1] > bench.TAPS[0]:
        raise RuntimeError("the shifted ramp ends above trip 1 at the held node: the run was sized too short")
    return (bottom[0] - top[0]) * 32 / 30


def main():
    corner = bench.corner_from_environment()
    work = corner.workdir
    trim, trial = bench.trimmed(corner, fast=False)
    noise_mv = noise.estimate(corner, work / "noise")

    # The slow pair, and beside it the trip sweep's copies. The sweep is the converter bench's at
    # this corner, the same decks, whose trials follow a sample a quarter LSB higher (a slow ramp's
    # follows one a sixteenth higher; at tt the two sweeps' trips differed by 0.21 mV rms in the CI
    # run of f7a2f24). When the converter bench runs beside this one in a sign-off run, its copies'
    # trips are taken instead of sweeping them twice, and a failure there fails this bench;
    # otherwise this bench sweeps them itself.
    jobs, windows, cycles = pair_jobs(corner, trim, trial, work)
    own = []
    with ProcessPoolExecutor(len(jobs) + len(trip_sweep.GROUPS), max_tasks_per_child=1) as pool:
        pair = [pool.submit(timed_run, deck, folder, RUN_TIMEOUT) for deck, folder in jobs]
        shared = trip_sweep.shared_folder(work)
        trips = trip_sweep.wait_for_published(shared, corner)
        if trips is None:
            own = [pool.submit(timed_run, deck, folder, RUN_TIMEOUT)
                   for deck, folder in trip_sweep.jobs(corner, work / "sweep")]
        else:
            print(f"* trip points of the sampler copies from the converter bench's sweep ({shared / trip_sweep.COPIES})")
    for kind, future in zip(KINDS, pair):
        print(f"* {kind} ramp: {PRE_CYCLES + RESET_CYCLES + cycles[kind]} cycles, {future.result()[1] / 60:.1f} CPU minutes")
    if own:
        trips = trip_sweep.collect([future.result() for future in own])
    plain, shifted = read_pair(corner, work, windows)
    trip_sweep.write(work / "swept_trips.txt", trips)

    span = check_pair(plain, shifted)
    flatness, alpha = bench.shift_figures(plain, shifted)
    count = min(len(plain), len(shifted))
    np.savetxt(work / "held_curves.txt", np.column_stack([plain[:count], shifted[:count]]),
               header="held node at each sample after release: plain, shifted (V)")

    # the model's sixteen slow pairs, with the comparators' noise
    histograms = model.histograms(trips, plain, shifted, work / "model", pairs=PAIRS, fast=False,
                                  noise_mv=noise_mv, seed=SEED, trim=trim)
    if histograms["pairs"] != PAIRS or histograms["truncated"]:
        raise RuntimeError(f"the model's self-test kept {histograms['pairs']} pairs, truncated "
                           f"{bool(histograms['truncated'])}")
    np.savetxt(work / "histograms.txt",
               np.column_stack([np.arange(32), histograms["plain"], histograms["shifted"]]), fmt="%d",
               header="bin, plain count, shifted count (model, sixteen slow pairs)")
    print("* plain histogram:   " + " ".join(str(int(count)) for count in histograms["plain"]))
    print("* shifted histogram: " + " ".join(str(int(count)) for count in histograms["shifted"]))
    solution = solve(histograms["plain"], histograms["shifted"], ramps=PAIRS, window=SLOW_TIMEOUT)
    trip_rms, trip_worst = trip_figures.trip_errors(solution.trip_lsb, trips)
    reading = trip_figures.plain_reading_lsb(histograms["plain"], PAIRS)
    np.savetxt(work / "trips.txt",
               np.column_stack([np.arange(1, 32), trip_figures.endpoint_corrected(trips), solution.trip_lsb, reading]),
               fmt=["%d", "%.5f", "%.5f", "%.5f"],
               header="trip, swept, solved, straight-ramp reading of the plain histogram (LSB, endpoint-corrected)")
    alpha_error = abs(solution.alpha_lsb - trip_figures.curve_alpha_lsb(plain, shifted, trips))

    # yield free of missing codes, at the specification's offset bound
    good, samples = model.yield_free_of_missing_codes(trips, YIELD_OFFSET_MV, LADDER_SIGMA, YIELD_SAMPLES,
                                                      YIELD_SEED, refp=corner.refp, refn=corner.refn,
                                                      folder=work / "yield")

    print(f"trim = {trim}")
    print(f"shift_flatness_lsb = {flatness:.6g}")
    print(f"alpha_lsb = {alpha:.6g}")
    print(f"ramp_inl_lsb = {bench.ramp_inl(plain):.6g}")
    print(f"span_samples = {span:.6g}")
    print(f"noise_mv = {noise_mv:.6g}")
    print(f"solver_order = {solution.order}")
    print(f"solved_alpha_lsb = {solution.alpha_lsb:.6g}")
    print(f"trip_rms_lsb = {trip_rms:.6g}")
    print(f"trip_worst_lsb = {trip_worst:.6g}")
    print(f"alpha_error_lsb = {alpha_error:.6g}")
    print(f"plain_worst_lsb = {trip_figures.plain_worst_lsb(histograms['plain'], trips, PAIRS):.6g}")
    print(f"yield_samples = {samples}")
    print(f"yield = {good / samples:.6g}")


if __name__ == "__main__":
    bench.command_main(main, "model")
