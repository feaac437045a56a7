"""Bit order of the rimtrip_logic d_cosim wrapper, and its build with Icarus Verilog.

The order is the one in the cosimulation section of the logic reference page. Every
constant is an index into the input or the output list of the d_cosim instance; a bus
is a tuple whose item k is the index of bit k.
"""

import shutil
import subprocess
from pathlib import Path

RTL = Path(__file__).resolve().parents[2] / "rtl"
SOURCES = ("rimtrip_cosim.sv", "rimtrip_logic.sv", "rimtrip_encoder.sv",
           "rimtrip_sequencer.sv", "rimtrip_histogram.sv")
TOP = "rimtrip_cosim"

# input vector
IN_CLK = 0
IN_RST_N = 1
IN_START = 2
IN_FAST = 3
IN_SINGLE = 4
IN_TRIM = tuple(range(5, 9))
IN_HIST_ADDR = tuple(range(9, 15))
IN_D = tuple(range(15, 46))
IN_WIDTH = 46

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
INPUT_PORTS = (("control", 15), ("comparators", 31))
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
                 ("hist_addr", IN_HIST_ADDR), ("d", IN_D)), IN_WIDTH)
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
    sources = [str(Path(rtl) / name) for name in SOURCES]
    result = subprocess.run([iverilog, "-g2012", "-s", TOP, "-o", str(output), *sources],
                            capture_output=True, text=True)
    if result.returncode != 0 or not output.is_file():
        raise RuntimeError(f"iverilog failed on the cosim wrapper:\n{result.stdout}{result.stderr}")
    return output
