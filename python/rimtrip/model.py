"""Driver of the real-number SystemVerilog model in model/, run with Icarus Verilog.

The model plays the simulated held-node curves of the plain and the shifted ramp
through the sampler and the comparators into the unchanged rimtrip_logic. Every
result is read back from the simulator's output, and a missing or garbled line
raises RuntimeError.
"""

import re
import shutil
import subprocess
import tempfile
from pathlib import Path

import numpy as np

from rimtrip import cosim

MODEL = Path(__file__).resolve().parents[2] / "model"
PACKAGE = MODEL / "rimtrip_model_pkg.sv"
FRONT_END = MODEL / "rimtrip_frontend.sv"
TAPS = 31
BINS = 32
MAX_SAMPLES = 8192
TIMEOUT_SECONDS = 1800

# harness top, its own file, and whether it holds the logic
HARNESSES = {
    "rimtrip_model_run": ("rimtrip_model_run.sv", True),
    "rimtrip_yield_run": ("rimtrip_yield_run.sv", False),
}

_compiled = {}


def model_sources(harness=None):
    """Icarus sources of the front end and the logic, with a harness file when given.

    The model's files go first, so that their timescale covers the logic.
    """
    sources = [PACKAGE, FRONT_END]
    if harness is not None:
        sources.append(Path(harness))
    return sources + list(cosim.logic_sources())


def compile_top(top, sources, folder):
    """Compiles sources with top as the root into folder; returns the .vvp path."""
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    image = folder / f"{top}.vvp"
    image.unlink(missing_ok=True)
    iverilog = shutil.which("iverilog")
    if iverilog is None:
        raise RuntimeError("iverilog is not installed")
    result = subprocess.run([iverilog, "-g2012", "-s", top, "-o", str(image), *map(str, sources)],
                            capture_output=True, text=True)
    if result.returncode != 0 or not image.is_file():
        raise RuntimeError(f"iverilog failed on {top}:\n{result.stdout}{result.stderr}")
    return image


def compiled(top, folder):
    """The image of a harness in folder, compiled once in this process."""
    key = (top, Path(folder).resolve())
    if key not in _compiled or not _compiled[key].is_file():
        name, with_logic = HARNESSES[top]
        sources = model_sources(MODEL / name) if with_logic else [PACKAGE, MODEL / name]
        _compiled[key] = compile_top(top, sources, folder)
    return _compiled[key]


def simulate(image, arguments, folder):
    """Runs vvp on image with plusargs; returns the output lines before the closing "end"."""
    vvp = shutil.which("vvp")
    if vvp is None:
        raise RuntimeError("vvp is not installed")
    try:
        result = subprocess.run([vvp, "-n", str(image), *arguments], capture_output=True, text=True,
                                cwd=folder, timeout=TIMEOUT_SECONDS)
    except subprocess.TimeoutExpired as error:
        raise RuntimeError(f"{image.name} ran past {TIMEOUT_SECONDS} s") from error
    lines = result.stdout.splitlines()
    if result.returncode != 0 or not lines or lines[-1] != "end":
        raise RuntimeError(f"{image.name} failed:\n{result.stdout[-3000:]}{result.stderr[-2000:]}")
    return lines[:-1]


def write_values(path, values, name, count=None, minimum=None):
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or not np.all(np.isfinite(values)):
        raise ValueError(f"{name} must be a flat list of finite numbers")
    if count is not None and len(values) != count:
        raise ValueError(f"{name} holds {len(values)} values where {count} are needed")
    if minimum is not None and not minimum <= len(values) <= MAX_SAMPLES:
        raise ValueError(f"{name} holds {len(values)} values, outside {minimum} to {MAX_SAMPLES}")
    np.savetxt(path, values, fmt="%.9e")
    return path


def parse_fields(lines, patterns):
    """Fields of each line by the first pattern that matches in full; any other line raises."""
    fields = []
    for line in lines:
        for name, pattern in patterns.items():
            match = re.fullmatch(pattern, line)
            if match:
                fields.append((name, match.groups()))
                break
        else:
            raise RuntimeError(f"model output not understood: {line!r}")
    return fields


def histograms(trips_v, plain_v, shifted_v, folder, pairs=16, fast=False, noise_mv=0.0, seed=1, trim=0):
    """Both histograms of a self-test of the model, read through hist_addr after busy falls.

    trips_v holds the 31 trip points and plain_v and shifted_v the held node at each
    sample after release, all in volts. Returns a dict with plain and shifted (32 counts
    each), pairs and truncated.
    """
    if pairs not in (1, 16):
        raise ValueError("the logic runs one pair or sixteen")
    if noise_mv < 0:
        raise ValueError("noise sigma must not be negative")
    folder = Path(folder).resolve()
    image = compiled("rimtrip_model_run", folder)
    arguments = ["+mode=selftest",
                 f"+trips={write_values(folder / 'trips.txt', trips_v, 'trips_v', count=TAPS)}",
                 f"+plain={write_values(folder / 'plain.txt', plain_v, 'plain_v', minimum=2)}",
                 f"+shifted={write_values(folder / 'shifted.txt', shifted_v, 'shifted_v', minimum=2)}",
                 f"+pairs={pairs}", f"+fast={int(bool(fast))}", f"+trim={int(trim)}",
                 f"+noise_mv={float(noise_mv):.9g}", f"+seed={int(seed)}"]
    lines = simulate(image, arguments, folder)

    patterns = {"pairs": r"pairs (\d+)", "truncated": r"truncated ([01])", "cycles": r"cycles (\d+)",
                "bin": r"(plain|shifted) (\d+) (\d+)"}
    result = {}
    counts = {"plain": [None] * BINS, "shifted": [None] * BINS}
    for name, groups in parse_fields(lines, patterns):
        if name == "bin":
            kind, index, count = groups[0], int(groups[1]), int(groups[2])
            if index >= BINS or counts[kind][index] is not None:
                raise RuntimeError(f"bin {index} of the {kind} histogram out of range or repeated")
            counts[kind][index] = count
        elif name in result:
            raise RuntimeError(f"{name} printed twice")
        else:
            result[name] = int(groups[0])
    for kind, values in counts.items():
        if None in values:
            raise RuntimeError(f"bin {values.index(None)} of the {kind} histogram is missing")
        result[kind] = np.array(values, dtype=int)
    if "pairs" not in result or "truncated" not in result:
        raise RuntimeError("pairs or truncated missing from the model output")
    result.pop("cycles", None)
    result["truncated"] = bool(result["truncated"])
    return result


def codes(trips_v, held_v, folder, noise_mv=0.0, seed=1):
    """Code of each sample in conversion mode, where held_v[n] is the input at sample n.

    The encoder's latency is taken off in the harness, so codes[n] belongs to held_v[n].
    """
    folder = Path(folder).resolve()
    image = compiled("rimtrip_model_run", folder)
    held = np.asarray(held_v, dtype=float)
    arguments = ["+mode=convert",
                 f"+trips={write_values(folder / 'trips.txt', trips_v, 'trips_v', count=TAPS)}",
                 f"+held={write_values(folder / 'held.txt', held, 'held_v', minimum=1)}",
                 f"+noise_mv={float(noise_mv):.9g}", f"+seed={int(seed)}"]
    lines = simulate(image, arguments, folder)

    values = [None] * len(held)
    for _, (index, code) in parse_fields(lines, {"code": r"code (\d+) (\d+)"}):
        index, code = int(index), int(code)
        if index >= len(values) or values[index] is not None or code >= BINS:
            raise RuntimeError(f"code line for sample {index} out of range or repeated")
        values[index] = code
    if None in values:
        raise RuntimeError(f"no code for sample {values.index(None)}")
    return np.array(values, dtype=int)


def yield_free_of_missing_codes(trips_v, offset_sigma_mv, ladder_sigma, samples, seed,
                                refp=1.0, refn=0.52, folder=None):
    """Monte Carlo of the share of converters whose 31 trips rise strictly.

    Each sample draws every comparator's offset (sigma in mV) and the 32 ladder units'
    values (relative sigma). Returns (good, samples). Without a folder the run is made
    in a temporary one.
    """
    if samples < 1 or offset_sigma_mv < 0 or ladder_sigma < 0:
        raise ValueError("samples must be positive and the sigmas not negative")
    if folder is None:
        with tempfile.TemporaryDirectory() as scratch:
            return yield_free_of_missing_codes(trips_v, offset_sigma_mv, ladder_sigma, samples, seed,
                                               refp, refn, scratch)
    folder = Path(folder).resolve()
    image = compiled("rimtrip_yield_run", folder)
    arguments = [f"+trips={write_values(folder / 'yield_trips.txt', trips_v, 'trips_v', count=TAPS)}",
                 f"+offset_mv={float(offset_sigma_mv):.9g}", f"+ladder_sigma={float(ladder_sigma):.9g}",
                 f"+samples={int(samples)}", f"+seed={int(seed)}",
                 f"+refp={float(refp):.9g}", f"+refn={float(refn):.9g}"]
    lines = simulate(image, arguments, folder)
    fields = dict(parse_fields(lines, {"good": r"good (\d+)", "samples": r"samples (\d+)"}))
    if set(fields) != {"good", "samples"} or len(lines) != 2:
        raise RuntimeError("good or samples missing from the yield run")
    good, counted = int(fields["good"][0]), int(fields["samples"][0])
    if counted != samples or good > counted:
        raise RuntimeError(f"yield run counted {good} of {counted} where {samples} were asked")
    return good, counted
