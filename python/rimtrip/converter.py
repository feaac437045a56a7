"""Converter bench: the whole rimtrip_adc on transistors with the logic in d_cosim, one fast pair.

Run through signoff (command bench) or as ``python3 -m rimtrip.converter``
with the SIGNOFF_* variables set. Prints its figures as ``name = number``.
"""

import numpy as np

from rimtrip import bench, cosim
from rimtrip.solver import SolverError, solve
from rimtrip.spice import run_ngspice

PRE_CYCLES = 4
RESET_CYCLES = 32
TAIL_CYCLES = 12
READ_STEP = 1e-9
CODE_LATENCY = 1.5

SAVED = ["held", "phc", "reset_l", "busy_l"] + [f"code{bit}_l" for bit in range(5)] + \
        [f"hist{bit}_l" for bit in range(16)] + ["vdd_i", "refp_i", "refn_i"]
SAVES = ["v(xadc.held)", "v(xadc.phc)"] + [f"v({name})" for name in SAVED[2:-3]] + \
        ["i(vdd)", "i(vrefp)", "i(vrefn)"]


def clock_points(vdd, period, cycles, edge=50e-12):
    points = [(0, 0)]
    for cycle in range(cycles):
        rise = (cycle + 0.5) * period
        fall = (cycle + 1) * period
        points += [(rise, 0), (rise + edge, vdd), (fall, vdd), (fall + edge, 0)]
    return points


def converter_deck(corner, trim, cycles, vvp):
    vdd, period = corner.vdd, 1 / corner.fclk
    run_end = cycles * period
    read_start = run_end + 5e-9
    tstop = read_start + 64 * READ_STEP
    bits = bench.trim_bits(trim)
    names = cosim.INPUTS

    lines = [bench.deck_head(corner, "converter fast pair", bench.CONVERTER_OPTIONS),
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
    for bit in range(6):
        points = [(0, 0)]
        for address in range(64):
            level = vdd * ((address >> bit) & 1)
            time = read_start + address * READ_STEP
            points += [(time, points[-1][1]), (time + 50e-12, level)]
        lines.append(f"vaddr{bit} addr{bit}_s 0 {bench.pwl(points)}")

    # logic inputs through bridges with a 50 ps edge and delay
    inputs = []
    for name in names:
        if name == "clk":
            inputs.append("clk")
        elif name == "rst_n":
            inputs.append("rst_s")
        elif name == "start":
            inputs.append("start_s")
        elif name in ("fast", "single"):
            inputs.append("high_s")
        elif name.startswith("trim["):
            inputs.append("high_s" if bits[int(name[5:-1])] else "low_s")
        elif name.startswith("hist_addr["):
            inputs.append(f"addr{name[10:-1]}_s")
        elif name.startswith("d["):
            inputs.append(f"d{int(name[2:-1]) + 1}")
        else:
            raise ValueError(f"no bench node for logic input {name}")
    digital = [f"{node}_d" if node != "clk" else "clk_d" for node in inputs]
    lines.append(f"abridge_in [{' '.join(inputs)}] [{' '.join(digital)}] tobit")
    lines.append(f".model tobit adc_bridge in_low={vdd / 2} in_high={vdd / 2} rise_delay=50p fall_delay=50p")

    outputs = [name.replace("[", "").replace("]", "") + "_q" for name in cosim.OUTPUTS]
    lines.append(f"alogic [{' '.join(digital)}] [{' '.join(outputs)}] logic")
    lines.append(f'.model logic d_cosim simulation="ivlng" sim_args=["{vvp}"] delay=50p')

    # logic outputs that drive the macro, through kit buffers as the routed logic would
    drive = {"ramp_reset": "reset", "ramp_on": "on", "ramp_step": "step", "ramp_fast": "fast",
             "sel_ramp": "sel", "ramp_trim0": "trim0", "ramp_trim1": "trim1",
             "ramp_trim2": "trim2", "ramp_trim3": "trim3"}
    watch = {"busy": "busy"}
    watch.update({f"code{bit}": f"code{bit}" for bit in range(5)})
    watch.update({f"hist_data{bit}": f"hist{bit}" for bit in range(16)})
    bridged = {**drive, **watch}
    sources = [f"{name}_q" for name in bridged]
    targets = [f"{node}_l" for node in bridged.values()]
    lines.append(f"abridge_out [{' '.join(sources)}] [{' '.join(targets)}] tovolt")
    lines.append(f".model tovolt dac_bridge out_low=0 out_high={vdd} t_rise=50p t_fall=50p")
    for node in drive.values():
        lines.append(f"xb{node} {node} {node}_l vddb 0 sg13g2_buf_1")

    dlist = " ".join(f"d{k}" for k in range(1, 32))
    lines += [f"xadc vdd 0 refp refn vin clk sel on reset step fast trim0 trim1 trim2 trim3 {dlist} rimtrip_adc",
              ".save " + " ".join(SAVES),
              f".tran 1n {tstop}",
              ".control",
              "run",
              "wrdata converter.txt " + " ".join(SAVES),
              ".endc",
              ".end"]
    return "\n".join(line for line in lines if line) + "\n", read_start


def analyse(time, columns, corner, read_start):
    """Figures of one converter run from its saved waveforms."""
    vdd, period = corner.vdd, 1 / corner.fclk
    signal = dict(zip(SAVED, columns.T))
    half = vdd / 2

    releases = bench.crossings(time, signal["reset_l"], half, rising=False)
    ends = bench.crossings(time, signal["reset_l"], half, rising=True)
    if len(releases) != 2:
        raise RuntimeError(f"expected 2 ramp releases, saw {len(releases)}")
    ends = [next((t for t in ends if t > release), None) for release in releases]
    if None in ends:
        raise RuntimeError("a ramp never ended before the run stopped")
    busy_fall = bench.crossings(time, signal["busy_l"], half, rising=False)
    if len(busy_fall) == 0 or busy_fall[-1] > read_start:
        raise RuntimeError("the self-test was still busy when the run stopped")

    # A sample's code is registered on the second rising clock edge after its phc edge and
    # holds for one period, so 1.5 periods after phc reads that sample's own code.
    code = sum((signal[f"code{bit}_l"] > half).astype(int) << bit for bit in range(5))
    sample_edges = bench.crossings(time, signal["phc"], half, rising=True)
    ramps = []
    for release, end in zip(releases, ends):
        instants = sample_edges[(sample_edges > release) & (sample_edges < end)]
        held = np.interp(instants, time, signal["held"])
        codes = np.round(np.interp(instants + CODE_LATENCY * period, time, code)).astype(int)
        ramps.append((instants - release, held, codes))

    # histograms, read back through hist_addr after the clock stopped
    read_instants = read_start + (np.arange(64) + 0.7) * READ_STEP
    hist_bits = np.array([np.interp(read_instants, time, signal[f"hist{bit}_l"]) > half
                          for bit in range(16)])
    histogram = (hist_bits.astype(int) << np.arange(16)[:, None]).sum(axis=0)
    plain, shifted = histogram[:32], histogram[32:]

    figures = {}
    figures["codes_seen"] = int(min(np.count_nonzero(plain), np.count_nonzero(shifted)))
    figures["reversals"] = int(sum(np.count_nonzero(np.diff(codes[3:]) > 0) for _, _, codes in ramps))

    (_, held_p, _), (_, held_s, _) = ramps
    figures["shift_flatness_lsb"], figures["alpha_held_lsb"] = bench.shift_figures(held_p, held_s)

    def cumulative(hist):
        return np.cumsum(hist[::-1])[::-1]

    plain_times = cumulative(plain)
    figures["span_samples"] = float((plain_times[1] - plain_times[31]) * 32 / 30)

    window = (time > releases[0] + 8 * period) & (time < ends[0])
    power = (vdd * -signal["vdd_i"] + corner.refp * -signal["refp_i"] + corner.refn * -signal["refn_i"])
    figures["power_mw"] = float(np.trapezoid(power[window], time[window]) /
                                (time[window][-1] - time[window][0]) * 1e3)
    figures["held_last_v"] = float(max(held_p[-1], held_s[-1]))
    return figures, plain, shifted, ramps


def main():
    corner = bench.corner_from_environment()
    work = corner.workdir
    trim, trial = bench.trim_search(corner, fast=True, target=128, workdir=work / "trim")
    print(f"* trim {trim} chosen, ramp span {trial.span:.1f} samples with a capacitor for the comparators")

    # size the run from the trim trial: release to the last window sample, both ramps
    ramp_cycles = int(np.ceil(trial.bottom_cycles)) + TAIL_CYCLES
    cycles = PRE_CYCLES + 2 * (RESET_CYCLES + ramp_cycles)

    vvp = cosim.compile_wrapper(work / "logic")
    deck, read_start = converter_deck(corner, trim, cycles, vvp)
    run_ngspice(deck, work / "run", timeout=3600)
    time, columns = bench.read_columns(work / "run" / "converter.txt", len(SAVED))
    figures, plain, shifted, ramps = analyse(time, columns, corner, read_start)

    print("* plain histogram:   " + " ".join(str(count) for count in plain))
    print("* shifted histogram: " + " ".join(str(count) for count in shifted))
    for label, (_, _, codes) in zip(("plain", "shifted"), ramps):
        print(f"* {label} codes: " + " ".join(str(code) for code in codes))
    try:
        solution = solve(list(plain), list(shifted), ramps=1)
        print("* solved trip points (LSB): " + " ".join(f"{trip:.2f}" for trip in solution.trip_lsb))
        print(f"* solved alpha {solution.alpha_lsb:.3f} LSB")
    except SolverError as error:
        print(f"* solver refused one fast pair: {error}")

    print(f"trim = {trim}")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    bench.command_main(main, "converter")
