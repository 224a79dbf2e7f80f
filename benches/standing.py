#!/usr/bin/env python3
"""Standing output current at zero light, measured at the code that the trim picks for this sample."""

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from photoamp import spice, trim  # noqa: E402

ENVIRONMENT = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "SIGNOFF_TEMP",
               "SIGNOFF_LOWRANGE", "SIGNOFF_VOUT")

# The run waits out about eight time constants of the nbias filter after the ramp. The output
# is a DC level by then, so the time step is capped at 5 us and not at the ramp's scale.
SETTLE = 2e-3
AVERAGE = 50e-6
STEP = 5e-6
IREF_PROBE = "(v(vdd) - v(xdut.xbias.sref))/34k"


def standing_control(vdd, temp, lowrange, vout):
    """Zero light from a supply ramp, at the code that the search before it chose."""
    end = SETTLE + AVERAGE
    lines = [f"alterparam vout={vout:g}"]
    lines += spice.condition_control(vdd, temp, trim.chosen(), lowrange)
    lines += [
        "alter iforce dc=0",
        "option method=gear",
        f"tran {STEP:g} {end:g} 0 {STEP:g}",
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

    # search and transient in one run, so that both see the same mismatch draw
    text, codes = trim.run_trimmed(netlist, folder, "standing", [], standing_control(vdd, temp, lowrange, vout))
    figures = spice.read_figures(text, ("standing_iout", "standing_iref_end"))

    # reference started
    low, high = trim.BIAS_WINDOW
    if not low * trim.IREF_DESIGN <= figures["standing_iref_end"] <= high * trim.IREF_DESIGN:
        print(f"standing: Iref = {figures['standing_iref_end']:.3g} A at the end of the run; no figure printed",
              file=sys.stderr)
        return 0

    print(f"standing_code = {codes['code']}")
    print(f"iout_ua = {figures['standing_iout'] * 1e6:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(spice.bench_main("standing", ENVIRONMENT, run))
