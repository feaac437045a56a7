#!/usr/bin/env python3
"""Flow bench of rimtrip_logic: the kit's stock OpenROAD flow, then OpenSTA on the routed design."""

import os
import re
import resource
import shutil
import subprocess
import sys
import time
from pathlib import Path

FLOW = Path(__file__).resolve().parent
ROOT = FLOW.parent
WORK = ROOT / "build" / "flow"
DESIGN = "rimtrip_logic"
CORNERS = ("slow", "fast")
LIBERTY = {"slow": "sg13g2_stdcell_slow_1p08V_125C.lib", "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib",
           "typical": "sg13g2_stdcell_typ_1p20V_25C.lib"}
CORES = 2
CELL_MODELS = ("sg13g2_stdcell.v", "sg13g2_udp.v")
CLOCK_GATES = ("histogram.clock_gate", "sequencer.clock_gate")
POWER_GROUPS = ("Sequential", "Combinational", "Clock")
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class FlowError(RuntimeError):
    pass


def read(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise FlowError(f"missing report: {error}") from error


# report readers

def drc_violations(report):
    """Violations listed in the detailed router's DRC report; an empty report has none."""
    count = 0
    for line in report.splitlines():
        if line.startswith("violation type: "):
            count += 1
        elif not re.match(r"\t(srcs:|comment: |bbox = \(.*\) on Layer \S+$)", line):
            raise FlowError(f"DRC report line not understood: {line!r}")
    return count


def router_violations(log):
    """Violations the detailed router reports after its last iteration."""
    found = re.findall(r"^\[INFO DRT-0199\]\s+Number of violations = (\d+)\.?\s*$", log, re.M)
    if not found:
        raise FlowError("no violation count in the detailed routing log")
    return int(found[-1])


def antenna_violations(log):
    """Nets that break the antenna rule in the last check of the routing log."""
    found = re.findall(r"^\[INFO ANT-0002\] Found (\d+) net violations\.\s*$", log, re.M)
    if not found:
        raise FlowError("no antenna check in the detailed routing log")
    return int(found[-1])


def corner_slacks(output):
    """{"setup": ns, "hold": ns} from the report_worst_slack lines of one corner's session."""
    slacks = {}
    for side, value in re.findall(r"^worst slack (max|min) (\S+)\s*$", output, re.M):
        check = "setup" if side == "max" else "hold"
        if check in slacks:
            raise FlowError(f"two worst {check} slacks in one session")
        if not re.fullmatch(NUMBER, value):
            raise FlowError(f"{check} slack not a number: {value!r}")
        slacks[check] = float(value)
    missing = [check for check in ("setup", "hold") if check not in slacks]
    if missing:
        raise FlowError(f"no worst {' or '.join(missing)} slack")
    return slacks


def worst(slacks, check):
    """Least slack of one check over {corner: corner_slacks()}, with every corner there."""
    missing = [corner for corner in CORNERS if corner not in slacks]
    if missing:
        raise FlowError(f"no timing at {', '.join(missing)}")
    return min(slacks[corner][check] for corner in CORNERS)


def setup_problems(output):
    """What check_setup printed between its markers; any line is a problem."""
    match = re.search(r"^check_setup begin$(.*?)^check_setup end$", output, re.M | re.S)
    if match is None:
        raise FlowError("check_setup did not run")
    return [line for line in match.group(1).splitlines() if line.strip()]


def total_power_mw(report):
    """Total power of report_power, in mW."""
    rows = re.findall(rf"^Total\s+({NUMBER})\s+({NUMBER})\s+({NUMBER})\s+({NUMBER})\s+100\.0+%\s*$",
                      report, re.M)
    if len(rows) != 1:
        raise FlowError(f"expected one Total row in the power report, found {len(rows)}")
    return float(rows[0][3]) * 1e3


def power_split_mw(report):
    """{group: mW} of the register, logic and clock-tree rows of report_power."""
    split = {}
    for group in POWER_GROUPS:
        rows = re.findall(rf"^{group}\s+{NUMBER}\s+{NUMBER}\s+{NUMBER}\s+({NUMBER})\s+{NUMBER}%\s*$",
                          report, re.M)
        if len(rows) != 1:
            raise FlowError(f"expected one {group} row in the power report, found {len(rows)}")
        split[group] = float(rows[0]) * 1e3
    return split


def vcd_changes(text, name):
    """Value changes after the initial dump of a VCD file, on one net and the clock-tree
    nets that the flow names after it (clknet_..._NAME)."""
    pattern = rf"\$var\s+wire\s+1\s+(\S+)\s+\\?(?:clknet_\w*?_)?{re.escape(name)}\s+\$end"
    codes = set(re.findall(pattern, text))
    if not codes:
        raise FlowError(f"net {name} is not in the VCD file")
    body = text.split("$enddefinitions", 1)[1]
    dump_end = body.find("$end", body.find("$dumpvars"))
    if dump_end < 0:
        raise FlowError("VCD file has no initial dump")
    changes = 0
    for line in body[dump_end + 4:].splitlines():
        line = line.strip()
        if len(line) > 1 and line[0] in "01xXzZ" and line[1:] in codes:
            changes += 1
    return changes


def unescaped(name):
    name = name.strip()
    return name[1:] if name.startswith("\\") else name


def gated_clock_nets(netlist):
    """{instance: net} of the nets that the clock-gating cells drive in the routed netlist,
    with exactly the cells of CLOCK_GATES there."""
    found = re.findall(r"sg13g2_lgcp_1\s+(\\\S+ |\S+)\s*\((.*?)\);", netlist, re.S)
    nets = {}
    for instance, pins in found:
        pin = re.search(r"\.GCLK\(\s*(\\\S+ |[\w\[\]]+)\s*\)", pins)
        if pin is None:
            raise FlowError(f"the GCLK pin of clock-gating cell {unescaped(instance)} is not connected")
        nets[unescaped(instance)] = unescaped(pin.group(1))
    if sorted(nets) != sorted(CLOCK_GATES) or len(found) != len(CLOCK_GATES):
        raise FlowError(f"expected the sg13g2_lgcp_1 cells {', '.join(CLOCK_GATES)} in the routed netlist, "
                        f"found {', '.join(unescaped(instance) for instance, _ in found) or 'none'}")
    return nets


# steps

def run(command, log, cwd, env=None):
    with open(log, "w") as stream:
        result = subprocess.run(command, cwd=cwd, env=env, stdout=stream, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        raise FlowError(f"{Path(command[0]).name} failed, see {log}")
    return read(log)


def tool(name):
    path = shutil.which(name)
    if path is None:
        raise FlowError(f"{name} is not installed")
    return path


def folders():
    where = Path(DESIGN) / "base"
    return (WORK / "results" / "ihp-sg13g2" / where, WORK / "reports" / "ihp-sg13g2" / where,
            WORK / "logs" / "ihp-sg13g2" / where)


def main():
    flow_home = os.environ.get("FLOW_HOME")
    pdk_root = os.environ.get("PDK_ROOT")
    if not flow_home or not pdk_root:
        raise FlowError("FLOW_HOME and PDK_ROOT must be set")
    cells = Path(pdk_root) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell"

    # a fresh flow every run
    shutil.rmtree(WORK, ignore_errors=True)
    WORK.mkdir(parents=True)
    started = time.monotonic()
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    results, reports, logs = folders()
    netlist = results / "6_final.v"
    spef = results / "6_final.spef"

    # the final netlist and extraction, without the GDS
    run([tool("make"), "-C", flow_home, f"DESIGN_CONFIG={FLOW / 'config.mk'}",
         f"WORK_HOME={WORK}", f"NUM_CORES={CORES}", str(netlist)], WORK / "make.log", ROOT)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = after.ru_utime - before.ru_utime + after.ru_stime - before.ru_stime
    print(f"flow: {time.monotonic() - started:.0f} s wall, {cpu:.0f} s CPU", file=sys.stderr)

    measure(cells)


def measure(cells):
    results, reports, logs = folders()
    netlist = results / "6_final.v"
    spef = results / "6_final.spef"
    libs = cells / "lib"
    for path in (netlist, spef):
        read(path)

    # routing
    route_log = read(logs / "5_2_route.log")
    drc = drc_violations(read(reports / "5_route_drc.rpt"))
    routed = router_violations(route_log)
    if drc != routed:
        raise FlowError(f"DRC report lists {drc} violations, the router's log {routed}")
    violations = routed + antenna_violations(route_log)

    # timing, one corner a session
    sta = tool("sta")
    environment = dict(os.environ, NETLIST=str(netlist), SPEF=str(spef),
                       SDC=str(FLOW / "constraint.sdc"))
    slacks = {}
    for corner in CORNERS:
        environment["LIBERTY"] = str(libs / LIBERTY[corner])
        output = run([sta, "-no_init", "-no_splash", "-exit", str(FLOW / "timing.tcl")],
                     WORK / f"timing_{corner}.log", WORK, environment)
        problems = setup_problems(output)
        if problems:
            raise FlowError(f"check_setup at {corner}: " + "; ".join(problems))
        slacks[corner] = corner_slacks(output)

    # Power uses activity from a zero-delay Icarus run of the routed netlist while converting,
    # with the histogram's and the sequencer's clocks gated off, so glitches are not counted.
    simulation = WORK / "power"
    simulation.mkdir(exist_ok=True)
    image = simulation / "convert_tb.vvp"
    run([tool("iverilog"), "-g2012", "-s", "convert_tb", "-o", str(image),
         str(FLOW / "convert_tb.sv"), str(netlist), *(str(cells / "verilog" / name) for name in CELL_MODELS)],
        simulation / "iverilog.log", simulation)
    converted = run([tool("vvp"), "-n", str(image)], simulation / "vvp.log", simulation)
    if not re.search(r"^converted 1024 samples, 0 errors$", converted, re.M):
        raise FlowError(f"routed netlist did not convert, see {simulation / 'vvp.log'}")
    vcd = simulation / "convert.vcd"
    changes = read(vcd)
    for instance, gated in gated_clock_nets(read(netlist)).items():
        if vcd_changes(changes, gated):
            raise FlowError(f"clock {gated} of {instance} toggled while converting")
    environment.update(VCD=str(vcd), SCOPE="convert_tb/dut", LIBERTY=str(libs / LIBERTY["typical"]))
    report = run([sta, "-no_init", "-no_splash", "-exit", str(FLOW / "power.tcl")],
                 WORK / "power.log", WORK, environment)
    power = total_power_mw(report)
    split = power_split_mw(report)
    print("power: " + ", ".join(f"{group.lower()} {value:.3f} mW" for group, value in split.items()),
          file=sys.stderr)

    print(f"route_violations = {violations}")
    print(f"setup_slack_ns = {worst(slacks, 'setup'):.4f}")
    print(f"hold_slack_ns = {worst(slacks, 'hold'):.4f}")
    print(f"power_mw = {power:.4f}")


if __name__ == "__main__":
    try:
        main()
    except FlowError as error:
        print(f"flow failed: {error}", file=sys.stderr)
        sys.exit(1)
