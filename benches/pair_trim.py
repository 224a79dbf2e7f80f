#!/usr/bin/env python3
"""Trim each channel of the pair at 1.8 V and 27 C through its select switch, then measure both gains.

Both inputs carry the same forced current, so each gain also holds the other channel's
crosstalk, about 90 dB down (pair_crosstalk).
"""

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from photoamp import spice, trim  # noqa: E402

ENVIRONMENT = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "SIGNOFF_TEMP")
CORES = ("xdut.xcore_a", "xdut.xcore_b")
BIAS = ("search_iref", "search_im1_a", "search_im1_b", "measure_iref", "measure_im1_a", "measure_im1_b")


def search_bias_control():
    lines = spice.condition_control(trim.SEARCH_VDD, trim.SEARCH_TEMP,
                                    {channel.code: trim.NOMINAL_CODE for channel in trim.PAIR.channels})
    return lines + trim.bias_control("search", CORES)


def measure_control(vdd, temp):
    lines = spice.condition_control(vdd, temp, trim.chosen_codes(trim.PAIR))
    lines += trim.bias_control("measure", CORES)
    return lines + trim.gain_control("gain", "50n", trim.PAIR)


def match_pct(gain_a, gain_b):
    """Difference of the two gains in % of their mean."""
    mean = (gain_a + gain_b) / 2
    if not mean > 0:
        raise trim.TrimError(f"gains {gain_a:g} and {gain_b:g} have no positive mean")
    return abs(gain_a - gain_b) / mean * 100


def run(environ):
    folder = Path(environ["SIGNOFF_DIR"])
    vdd = spice.number(environ["SIGNOFF_VDD"], "SIGNOFF_VDD")
    temp = spice.number(environ["SIGNOFF_TEMP"], "SIGNOFF_TEMP")
    netlist = spice.pair_netlist_text(ROOT, environ["SIGNOFF_HEADER"], environ["SIGNOFF_NETLIST"])

    # both searches and the measurement in one run, so that all see the same mismatch draw
    text, codes = trim.run_trimmed(netlist, folder, "pair_trim", search_bias_control(),
                                   measure_control(vdd, temp), trim.PAIR)
    figures = spice.read_figures(text, ("gain_a", "gain_b") + BIAS)

    # operating point
    faults = []
    for stage, condition in (("search", f"{trim.SEARCH_VDD:g} V, {trim.SEARCH_TEMP:g} C"),
                             ("measure", f"{vdd:g} V, {temp:g} C")):
        currents = {"A": figures[f"{stage}_im1_a"], "B": figures[f"{stage}_im1_b"]}
        faults += trim.bias_faults(figures[f"{stage}_iref"], currents, condition)
    if faults:
        for fault in faults:
            print(f"pair_trim: {fault}; no figure printed", file=sys.stderr)
        return 0

    print(f"code_a = {codes['code_a']}")
    print(f"code_b = {codes['code_b']}")
    print(f"gain_a = {figures['gain_a']:.6g}")
    print(f"gain_b = {figures['gain_b']:.6g}")
    print(f"match_pct = {match_pct(figures['gain_a'], figures['gain_b']):.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(spice.bench_main("pair_trim", ENVIRONMENT, run))
