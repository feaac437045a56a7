"""Bit order of the rimtrip_logic d_cosim wrapper, its build with Icarus Verilog, and its
recorded outputs.

The order is the one in the cosimulation section of the logic reference page. Every
constant is an index into the input or the output list of the d_cosim instance; a bus
is a tuple whose item k is the index of bit k.
"""

import os
import shutil
import subprocess
from pathlib import Path

import numpy as np

RTL = Path(__file__).resolve().parents[2] / "rtl"
TOP = "rimtrip_cosim"
LOGIC = ("rimtrip_logic.sv", "rimtrip_encoder.sv", "rimtrip_sequencer.sv", "rimtrip_histogram.sv")
CELL_MODELS = ("sg13g2_stdcell.v", "sg13g2_udp.v")


def cell_models():
    """The kit's standard-cell Verilog models, which hold the histogram's clock-gating cell."""
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise RuntimeError("PDK_ROOT is not set, so the kit's cell models cannot be found")
    folder = Path(root) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "verilog"
    paths = [folder / name for name in CELL_MODELS]
    missing = [str(path) for path in paths if not path.is_file()]
    if missing:
        raise RuntimeError(f"kit cell models missing: {', '.join(missing)}")
    return paths


def logic_sources(rtl=RTL):
    """Every file Icarus needs for rimtrip_logic, the kit's cell models last.

    The cell models carry their own timescale, so they follow the project's files to
    leave those under the timescale of whatever is compiled ahead of them.
    """
    return [Path(rtl) / name for name in LOGIC] + cell_models()


# input vector
IN_CLK = 0
IN_RST_N = 1
IN_START = 2
IN_FAST = 3
IN_SINGLE = 4
IN_TRIM = tuple(range(5, 9))
IN_HIST_ADDR = tuple(range(9, 15))
IN_RAMPS = (15, 16)
IN_D = tuple(range(17, 48))
IN_WIDTH = 48

# output vector
OUT_RAMP_RESET = 0
OUT_RAMP_ON = 1
OUT_RAMP_STEP = 2
OUT_RAMP_FAST = 3
OUT_SEL_RAMP = 4
OUT_BUSY = 5
OUT_TRUNCATED = 6
OUT_RAMP_TRIM = tuple(range(7, 11))
OUT_CODE = tuple(range(11, 16))
OUT_PAIRS = tuple(range(16, 21))
OUT_HIST_DATA = tuple(range(21, 37))
OUT_WIDTH = 37

# wrapper ports in declaration order, with their widths
INPUT_PORTS = (("control", 17), ("comparators", 31))
OUTPUT_PORTS = (("status", 21), ("histogram", 16))


def _names(fields, width):
    names = [None] * width
    for name, index in fields:
        if isinstance(index, tuple):
            for bit, position in enumerate(index):
                names[position] = f"{name}[{bit}]"
        else:
            names[index] = name
    if None in names:
        raise ValueError(f"bit {names.index(None)} of a cosim vector has no signal")
    return tuple(names)


# signal name of every position, as bench generators list the nodes
INPUTS = _names((("clk", IN_CLK), ("rst_n", IN_RST_N), ("start", IN_START),
                 ("fast", IN_FAST), ("single", IN_SINGLE), ("trim", IN_TRIM),
                 ("hist_addr", IN_HIST_ADDR), ("ramps", IN_RAMPS), ("d", IN_D)), IN_WIDTH)
OUTPUTS = _names((("ramp_reset", OUT_RAMP_RESET), ("ramp_on", OUT_RAMP_ON),
                  ("ramp_step", OUT_RAMP_STEP), ("ramp_fast", OUT_RAMP_FAST),
                  ("sel_ramp", OUT_SEL_RAMP), ("busy", OUT_BUSY),
                  ("truncated", OUT_TRUNCATED), ("ramp_trim", OUT_RAMP_TRIM),
                  ("code", OUT_CODE), ("pairs", OUT_PAIRS),
                  ("hist_data", OUT_HIST_DATA)), OUT_WIDTH)


def compile_wrapper(folder, rtl=RTL):
    """Compiles the wrapper into folder and returns the path of its .vvp file.

    Raises RuntimeError when iverilog is missing or fails, so that no stale
    file from an earlier build is ever handed on.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    output = folder / f"{TOP}.vvp"
    output.unlink(missing_ok=True)

    iverilog = shutil.which("iverilog")
    if iverilog is None:
        raise RuntimeError("iverilog is not installed")

    # the wrapper goes first so that its timescale covers the other modules
    sources = [str(Path(rtl) / "rimtrip_cosim.sv"), *map(str, logic_sources(rtl))]
    result = subprocess.run([iverilog, "-g2012", "-s", TOP, "-o", str(output), *sources],
                            capture_output=True, text=True)
    if result.returncode != 0 or not output.is_file():
        raise RuntimeError(f"iverilog failed on the cosim wrapper:\n{result.stdout}{result.stderr}")
    return output


TIMESCALE = {"s": 1.0, "ms": 1e-3, "us": 1e-6, "ns": 1e-9, "ps": 1e-12, "fs": 1e-15}


def read_vcd(path):
    """One-bit signals of a VCD file, as ngspice's eprvcd writes them.

    Returns a dict from signal name to (times in seconds, values), where a value is
    1, 0, or -1 for an unknown or floating level. A missing file, a vector signal or a
    line that is not understood raises.
    """
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise RuntimeError(f"no logic record: {error}") from error
    tokens = text.split()
    names, changes, scale = {}, {}, None
    time = None
    position = 0
    while position < len(tokens):
        token = tokens[position]
        if token == "$timescale":
            end = tokens.index("$end", position)
            spec = "".join(tokens[position + 1:end])
            number = spec.rstrip("munpfs")
            unit = spec[len(number):]
            if unit not in TIMESCALE or not number.isdigit():
                raise RuntimeError(f"unknown VCD timescale {spec!r}")
            scale = int(number) * TIMESCALE[unit]
            position = end + 1
        elif token == "$var":
            end = tokens.index("$end", position)
            fields = tokens[position + 1:end]
            if len(fields) < 4 or fields[1] != "1":
                raise RuntimeError(f"unsupported VCD variable {' '.join(fields)!r}")
            names[fields[2]] = fields[3]
            changes[fields[3]] = ([], [])
            position = end + 1
        elif token in ("$date", "$version", "$comment", "$scope", "$upscope"):
            position = tokens.index("$end", position) + 1
        elif token == "$enddefinitions":
            position = tokens.index("$end", position) + 1
        elif token in ("$dumpvars", "$end"):
            # eprvcd gives the initial values without a time stamp of their own
            if token == "$dumpvars" and time is None:
                time = 0
            position += 1
        elif token.startswith("#"):
            time = int(token[1:])
            position += 1
        elif token[0] in "01xXzZ" and token[1:] in names:
            if time is None or scale is None:
                raise RuntimeError("VCD value before its time or timescale")
            times, values = changes[names[token[1:]]]
            times.append(time * scale)
            values.append(int(token[0]) if token[0] in "01" else -1)
            position += 1
        else:
            raise RuntimeError(f"VCD token not understood: {token!r}")
    return {name: (np.array(times), np.array(values, dtype=int)) for name, (times, values) in changes.items()}


def values_at(record, instants):
    """Levels of one signal at the given instants; -1 before its first value or where unknown."""
    times, values = record
    instants = np.asarray(instants, dtype=float)
    levels = np.full(len(instants), -1)
    index = np.searchsorted(times, instants, side="right") - 1
    known = index >= 0
    levels[known] = values[index[known]]
    return levels
