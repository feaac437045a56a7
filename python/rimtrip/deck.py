"""One-off decks outside the sign-off runs: crossings, the sampler and the ramp.

``python3 -m rimtrip.deck DECK CORNER WORKDIR`` runs DECK with the models of
CORNER, the kit's standard cells and every cell in netlist/, and prints the
figures that it printed as ``name = number``.
"""

import re
import sys
from pathlib import Path

from rimtrip.bench import OPTIONS
from rimtrip.spice import STDCELLS, corner_header, run_ngspice

ROOT = Path(__file__).resolve().parents[2]

# named corners: the sign-off ones and the crossings that the ranges allow
CORNERS = {
    "tt_1p20V_27C": ("tt", 1.20, 27),
    "ss_1p08V_m40C": ("ss", 1.08, -40),
    "ff_1p32V_85C": ("ff", 1.32, 85),
    "ss_1p32V_m40C": ("ss", 1.32, -40),
    "ff_1p08V_85C": ("ff", 1.08, 85),
    "ss_1p08V_85C": ("ss", 1.08, 85),
    "ff_1p32V_m40C": ("ff", 1.32, -40),
    "ss_bcs_1p08V_m40C": ("ss/bcs", 1.08, -40),
    "ff_wcs_1p32V_85C": ("ff/wcs", 1.32, 85),
}

FIGURE = re.compile(r"^\s*([a-z][a-z0-9_]*)\s*=\s*(\S+)\s*$")


def parse_figures(log):
    """Figures a deck printed as 'name = number'; a garbled number raises."""
    figures = {}
    for line in log.splitlines():
        match = FIGURE.match(line)
        if not match:
            continue
        name, text = match.groups()
        try:
            value = float(text)
        except ValueError as error:
            raise ValueError(f"figure {name} is not a number: {text!r}") from error
        if value != value:
            raise ValueError(f"figure {name} is not a number: {text!r}")
        figures[name] = value
    return figures


def compose(deck_text, corner, refp=1.0, refn=0.52, fclk=200e6):
    process, vdd, temp = CORNERS[corner]
    # signoff gives a deck $ROOT, the project's folder, for the files it includes
    lines = deck_text.replace("$ROOT", str(ROOT)).splitlines()
    title, body = lines[0], lines[1:]
    netlists = sorted((ROOT / "netlist").glob("*.spice"))
    header = [title, corner_header(process, temp, vdd),
              f".param refp={refp} refn={refn} fclk={fclk}",
              f".include {STDCELLS}", OPTIONS]
    header += [f".include {path}" for path in netlists]
    return "\n".join(header + body) + "\n"


def run(deck_path, corner, workdir, expect=()):
    deck = compose(Path(deck_path).read_text(), corner)
    log = run_ngspice(deck, workdir)
    figures = parse_figures(log)
    missing = [name for name in expect if name not in figures]
    if missing:
        raise RuntimeError(f"{deck_path} at {corner} printed no {', '.join(missing)}")
    return figures


if __name__ == "__main__":
    if len(sys.argv) != 4:
        sys.exit("usage: python3 -m rimtrip.deck DECK CORNER WORKDIR")
    for name, value in run(sys.argv[1], sys.argv[2], Path(sys.argv[3])).items():
        print(f"{name} = {value:.6g}")
