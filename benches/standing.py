#!/usr/bin/env python3
"""Standing output current at zero light, measured at the code that the trim picks for this sample."""

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from photoamp import spice, trim  # noqa: E402

ENVIRONMENT = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "SIGNOFF_TEMP",
               "SIGNOFF_LOWRANGE", "SIGNOFF_VOUT")
SETTLE = 2e-3
AVERAGE = 50e-6
IREF_PROBE = "(v(vdd) - v(xdut.xbias.sref))/34k"


def standing_control(code, vdd, temp, lowrange, vout):
    lines = []

    # same draw as the search
    lines += spice.condition_control(trim.SEARCH_VDD, trim.SEARCH_TEMP, trim.NOMINAL_CODE)
    lines += trim.sweep_control(trim.NOMINAL_CODE)

    # zero light, from a supply ramp
    end = SETTLE + AVERAGE
    lines.append(f"alterparam vout={vout:g}")
    lines += spice.condition_control(vdd, temp, code, lowrange)
    lines += [
        "alter iforce dc=0",
        "option method=gear",
        f"tran 0.5u {end:g}",
        f"meas tran standing_avg avg i(vhold) from={SETTLE:g} to={end:g}",
        f"let iref_trace = {IREF_PROBE}",
        f"meas tran standing_iref find iref_trace at={end - 1e-6:g}",
        "let standing_iout = standing_avg",
        "let standing_iref_end = standing_iref",
        "print standing_iout standing_iref_end",
    ]
    return lines


def run(environ):
    folder = Path(environ["SIGNOFF_DIR"])
    vdd = spice.number(environ["SIGNOFF_VDD"], "SIGNOFF_VDD")
    temp = spice.number(environ["SIGNOFF_TEMP"], "SIGNOFF_TEMP")
    lowrange = spice.number(environ["SIGNOFF_LOWRANGE"], "SIGNOFF_LOWRANGE")
    vout = spice.number(environ["SIGNOFF_VOUT"], "SIGNOFF_VOUT")
    netlist = spice.netlist_text(ROOT, environ["SIGNOFF_HEADER"], environ["SIGNOFF_NETLIST"],
                                title="photoamp standing current")

    # trim search
    search_points = trim.run_search(netlist, folder, "standing_search")
    code = trim.pick_code(trim.slopes_from_points(search_points))

    # transient at the trimmed code
    # The netlist text is the one searched, so a mismatch sample with the same seed draws the same devices.
    run_deck = folder / "standing_run.spice"
    run_deck.write_text(spice.deck_text(netlist, standing_control(code, vdd, temp, lowrange, vout)))
    text = spice.run_ngspice(run_deck, folder)
    repeat = trim.read_points(text)
    trim.slopes_from_points(repeat, codes=[trim.NOMINAL_CODE])
    if not trim.points_agree(search_points[trim.NOMINAL_CODE], repeat[trim.NOMINAL_CODE]):
        raise trim.TrimError("the search and the transient drew different devices")
    figures = spice.read_figures(text, ("standing_iout", "standing_iref_end"))

    # reference started
    low, high = trim.BIAS_WINDOW
    if not low * trim.IREF_DESIGN <= figures["standing_iref_end"] <= high * trim.IREF_DESIGN:
        print(f"standing: Iref = {figures['standing_iref_end']:.3g} A at the end of the run; no figure printed",
              file=sys.stderr)
        return 0

    print(f"standing_code = {code}")
    print(f"iout_ua = {figures['standing_iout'] * 1e6:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(spice.bench_main("standing", ENVIRONMENT, run))
