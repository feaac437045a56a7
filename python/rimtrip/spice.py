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
    if result.returncode != 0 or FATAL.search(log):
        tail = "\n".join(log.splitlines()[-15:])
        raise RuntimeError(f"ngspice failed in {workdir}:\n{tail}")
    return log


def timed_run(deck, workdir, timeout=1800):
    """run_ngspice in a worker process of its own; returns the log and the run's CPU seconds.

    The worker starts no other process, so its children's usage is this run's alone.
    """
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    log = run_ngspice(deck, workdir, timeout=timeout)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    return log, (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)


def run_parallel(jobs, timeout=1800):
    """Runs (deck, workdir) pairs side by side, one ngspice process each.

    Returns the log and the CPU seconds of every run. Every run is waited for, and the
    first failure is raised after all have ended.
    """
    with ProcessPoolExecutor(len(jobs), max_tasks_per_child=1) as pool:
        futures = [pool.submit(timed_run, deck, workdir, timeout) for deck, workdir in jobs]
    return [future.result() for future in futures]
