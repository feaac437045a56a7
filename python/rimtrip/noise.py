"""Comparator noise for the model, estimated from .noise of the two preamplifier stages.

ngspice has no periodic noise analysis and its devices are silent in transient, so the
noise of the clocked comparator is taken as the preamplifiers' output noise, integrated
from LOW to HIGH and referred to the input by their gain, with the comparator in reset.
The StrongARM's own noise, divided by the preamplifiers' gain, is left out.
"""

import re

from rimtrip import bench
from rimtrip.spice import run_ngspice

# Below about 10 kHz the noise moves slower than a sixteen-pair self-test of about 100 us
# and acts as offset; above the preamplifier's poles nothing is left.
LOW = 10e3
HIGH = 100e9

FIGURE = re.compile(r"^(gain_dc|onoise_total)\s*=\s*(\S+)\s*$", re.M)


def noise_deck(corner, options=bench.OPTIONS):
    vdd = corner.vdd
    tap = bench.TAPS[0]
    lines = [bench.deck_head(corner, "comparator noise at tap 1", options),
             f"vdd vdd 0 {vdd}",
             "vclk clk 0 0",
             "veq eq 0 0",
             f"vheld held 0 dc {tap:.4f} ac 1",
             f"vtap tap 0 dc {tap:.4f}",
             "xbias_res vdd bias 0 rppd w=0.5u l=30u b=5",
             "xbias_diode bias bias 0 0 sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u",
             "xcomparator vdd 0 clk eq held tap q bias rimtrip_comparator",
             ".control",
             "ac lin 1 1k 1k",
             "let gain_dc = mag(v(xcomparator.amp_p) - v(xcomparator.amp_n))",
             'echo "gain_dc = $&gain_dc"',
             f"noise v(xcomparator.amp_p, xcomparator.amp_n) vheld dec 20 {LOW:g} {HIGH:g}",
             "setplot noise2",
             'echo "onoise_total = $&onoise_total"',
             ".endc",
             ".end"]
    return "\n".join(lines) + "\n"


def input_noise_mv(log):
    """Input-referred noise in mV from the deck's log; a missing or garbled figure raises."""
    found = {}
    for name, text in FIGURE.findall(log):
        try:
            found[name] = float(text)
        except ValueError as error:
            raise RuntimeError(f"noise run printed {name} = {text!r}") from error
    if set(found) != {"gain_dc", "onoise_total"}:
        raise RuntimeError(f"noise run printed {sorted(found)}, not the gain and the total output noise")
    if not found["gain_dc"] > 0 or not found["onoise_total"] > 0:
        raise RuntimeError(f"noise run gave gain {found['gain_dc']} and output noise {found['onoise_total']}")
    return found["onoise_total"] / found["gain_dc"] * 1e3


def estimate(corner, workdir):
    return input_noise_mv(run_ngspice(noise_deck(corner), workdir))
