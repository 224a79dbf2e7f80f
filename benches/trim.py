#!/usr/bin/env python3
"""Trim the channel's gain at 1.8 V and 27 C, then measure it at the signoff condition."""

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from photoamp import spice, trim  # noqa: E402

ENVIRONMENT = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "SIGNOFF_TEMP")
FIGURES = ("gain_hi", "gain_full", "gain_lo", "gain_untrimmed", "switch_ohm")
BIAS = ("search_iref", "search_im1", "measure_iref", "measure_im1")


def search_bias_control():
    lines = spice.condition_control(trim.SEARCH_VDD, trim.SEARCH_TEMP, trim.NOMINAL_CODE)
    return lines + trim.bias_control("search")


def measure_control(vdd, temp):
    code = trim.chosen()
    lines = []

    # trimmed, high range
    lines += spice.condition_control(vdd, temp, code)
    lines += trim.bias_control("measure")
    lines += trim.gain_control("gain_hi")
    lines += trim.gain_control("gain_full", "100n")

    # trimmed, low range
    lines += spice.condition_control(vdd, temp, code, lowrange=1)
    lines += trim.gain_control("gain_lo", "150n")
    lines += trim.switch_control("switch_ohm", "150n")

    # untrimmed
    lines += spice.condition_control(vdd, temp, trim.NOMINAL_CODE)
    lines += trim.gain_control("gain_untrimmed")
    return lines


def run(environ):
    folder = Path(environ["SIGNOFF_DIR"])
    vdd = spice.number(environ["SIGNOFF_VDD"], "SIGNOFF_VDD")
    temp = spice.number(environ["SIGNOFF_TEMP"], "SIGNOFF_TEMP")
    netlist = spice.netlist_text(ROOT, environ["SIGNOFF_HEADER"], environ["SIGNOFF_NETLIST"])

    # search and measurement in one run, so that both see the same mismatch draw
    text, codes = trim.run_trimmed(netlist, folder, "trim", search_bias_control(), measure_control(vdd, temp))
    code = codes["code"]
    slopes = trim.measured_slopes(text)
    figures = spice.read_figures(text, FIGURES + BIAS)

    # operating point
    search_condition = f"{trim.SEARCH_VDD:g} V, {trim.SEARCH_TEMP:g} C"
    faults = trim.bias_faults(figures["search_iref"], figures["search_im1"], search_condition)
    faults += trim.bias_faults(figures["measure_iref"], figures["measure_im1"], f"{vdd:g} V, {temp:g} C")
    if faults:
        for fault in faults:
            print(f"trim: {fault}; no figure printed", file=sys.stderr)
        return 0

    print(f"code = {code}")
    print(f"slope_chosen = {slopes[code]:.6g}")
    for name in FIGURES:
        print(f"{name} = {figures[name]:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(spice.bench_main("trim", ENVIRONMENT, run))
