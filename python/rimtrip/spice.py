"""Running ngspice on the kit from the project's own scripts."""

import os
import re
import resource
import subprocess
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
KIT = PDK_ROOT / "ihp-sg13g2"
MODELS = KIT / "libs.tech" / "ngspice" / "models"
OSDI = KIT / "libs.tech" / "ngspice" / "osdi"
STDCELLS = KIT / "libs.ref" / "sg13g2_stdcell" / "spice" / "sg13g2_stdcell.spice"

PASSIVES = {"tt": "typ", "ss": "wcs", "ff": "bcs"}


def corner_header(process, temp, vdd, stdcells=False):
    """Model lines of a corner, as a deck outside the sign-off runs needs them.

    A process given as "ss/bcs" takes its passives from the other corner.
    """
    process, _, passive = process.partition("/")
    passive = passive or PASSIVES[process]
    lines = [
        f".lib {MODELS}/cornerMOSlv.lib mos_{process}",
        f".lib {MODELS}/cornerMOShv.lib mos_{process}",
        f".lib {MODELS}/cornerRES.lib res_{passive}",
        f".lib {MODELS}/cornerCAP.lib cap_{passive}",
        f".temp {temp}",
        f".param vdd={vdd}",
    ]
    if stdcells:
        lines.append(f".include {STDCELLS}")
    return "\n".join(lines)


def write_spiceinit(workdir, init=()):
    """The kit's compiled models, loaded the way its own .spiceinit does, and any more lines."""
    lines = ["set ngbehavior=hsa", "set num_threads=1", *init]
    lines += [f"osdi '{OSDI / name}'" for name in ("psp103.osdi", "r3_cmc.osdi", "mosvar.osdi")]
    Path(workdir, ".spiceinit").write_text("\n".join(lines) + "\n")


# d_cosim only warns when its simulation file is missing or its ports do not match, and
# the run then goes on with the logic's outputs stuck at zero
FATAL = re.compile(r"^(Error|ERROR)\b|Simulation interrupted|Timestep too small|"
                   r"doAnalyses: TRAN:  Timestep too small|no simulations run|"
                   r"mismatched XSPICE/co-simulator|Unable to open input file|d_cosim failed", re.M)


def run_ngspice(deck, workdir, name="run.sp", timeout=1800, init=()):
    """Runs one deck in batch mode in workdir and returns its log.

    Raises RuntimeError when ngspice is missing, exits non-zero, times out or
    prints an error, because a run that failed must never read as a result.
    """
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    write_spiceinit(workdir, init)
    (workdir / name).write_text(deck)
    try:
        result = subprocess.run(["ngspice", "-b", name], cwd=workdir, capture_output=True,
                                text=True, timeout=timeout)
    except FileNotFoundError as error:
        raise RuntimeError("ngspice is not installed") from error
    except subprocess.TimeoutExpired as error:
        raise RuntimeError(f"ngspice timed out after {timeout} s in {workdir}") from error
    log = result.stdout + result.stderr
    (workdir / (name + ".log")).write_text(log)
    fatal = FATAL.search(log)
    if result.returncode != 0 or fatal:
        tail = "\n".join(log.splitlines()[-15:])
        raise RuntimeError(f"ngspice failed in {workdir}:\n{first_line(log, fatal)}{tail}")
    return log


def first_line(log, match):
    """The whole line of the first fatal message with a newline, or nothing when there is none.

    A deck whose .control loop goes on after its transient has stopped prints more lines after the
    message than the tail of the error holds, and the fallback of timed_run looks for the message
    in the error."""
    if match is None:
        return ""
    start = log.rfind("\n", 0, match.start()) + 1
    end = log.find("\n", match.end())
    return log[start:len(log) if end < 0 else end] + "\n"


# A long run at reltol 1e-3 or 2e-4 stops with "Timestep too small" at an instant that any change
# of the circuit or of cshunt moves (failure notes "CI over its time limit" and "Converter bench:
# time step too small after the clocks' change"). Such a run is made again from its start, first
# with the trapezoidal rule in place of gear, then with each other shunt, and last at half its
# tolerance; the figures are those of the run that ends, and the log says which setting that was.
# The copy sweep of taps 25 to 28 at ss that stopped at 186.0 ns with gear ran through with the
# trapezoidal rule in 103 CPU s (four changed gear decks took 135 to 162 s), its trips within
# 0.12 mV of gear's without cshunt (ngspice alone, 2026-12-24).
SHUNTS = ("1e-17", "1e-16", "3e-17")
GEAR = "method=gear "
TRAP = "method=trap "
TIGHTER = {"1e-3": "5e-4", "2e-4": "1e-4"}
STOPPED = re.compile(r"Timestep too small; time = ([-+0-9.eE]+)")
SHUNT = re.compile(r"cshunt=(\S+) ")
RELTOL = re.compile(r"reltol=(\S+) ")


def fallback_decks(deck):
    """(setting, deck) for the deck as it is, with the trapezoidal rule, with each other of SHUNTS,
    and at the tighter tolerance; only the deck itself when it holds no cshunt of SHUNTS."""
    shunt = SHUNT.search(deck)
    if shunt is None or shunt.group(1) not in SHUNTS:
        return [(None, deck)]
    own = shunt.group(1)
    decks = [(f"cshunt={own}", deck)]
    if GEAR in deck:
        decks.append(("method=trap", deck.replace(GEAR, TRAP)))
    decks += [(f"cshunt={other}", deck.replace(f"cshunt={own} ", f"cshunt={other} ")) for other in SHUNTS
              if other != own]
    reltol = RELTOL.search(deck)
    if reltol is not None and reltol.group(1) in TIGHTER:
        tighter = TIGHTER[reltol.group(1)]
        decks.append((f"reltol={tighter}", deck.replace(f"reltol={reltol.group(1)} ", f"reltol={tighter} ")))
    return decks


def timed_run(deck, workdir, timeout=1800, log=print):
    """run_ngspice in a worker process of its own; returns the log and the run's CPU seconds.

    The CPU seconds count every try. The worker starts no other process, so its children's
    usage is this run's alone.
    """
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    decks = fallback_decks(deck)
    notes = []
    for index, (setting, text) in enumerate(decks):
        try:
            output = run_ngspice(text, workdir, timeout=timeout)
            break
        except RuntimeError as error:
            stop = STOPPED.search(str(error))
            if stop is None or index == len(decks) - 1:
                raise
            note = f"* {workdir}: stopped at {stop.group(1)} s with {setting}; run again with {decks[index + 1][0]}"
            log(note, flush=True)
            notes.append(note)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    return "\n".join(notes + [output]), (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)


def run_parallel(jobs, timeout=1800):
    """Runs (deck, workdir) pairs side by side, one ngspice process each.

    Returns the log and the CPU seconds of every run. Every run is waited for, and the
    first failure is raised after all have ended.
    """
    with ProcessPoolExecutor(len(jobs), max_tasks_per_child=1) as pool:
        futures = [pool.submit(timed_run, deck, workdir, timeout) for deck, workdir in jobs]
    return [future.result() for future in futures]
