#!/usr/bin/env python3
"""Settling of both outputs of the pair after each change of the select switches."""

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from photoamp import settle, spice, trim  # noqa: E402
from photoamp.register import gates  # noqa: E402

ENVIRONMENT = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "SIGNOFF_TEMP",
               "SIGNOFF_LOWRANGE")

# lit diodes in the high range, each a different current so that a wrong route shows; the low
# range takes three times as much
LIGHT = (100e-9, 90e-9, 80e-9, 70e-9)

# routes as (diode on A, diode on B), None for a channel with no diode
START = (0, 1)
MOVES = (
    ("d2 from park into A, d0 to park", (2, 1)),
    ("back: d0 into A, d2 to park", (0, 1)),
    ("d3 from park into B, d1 to park", (0, 3)),
    ("back: d1 into B, d3 to park", (0, 1)),
    ("d0 from A to B and d1 from B to A", (1, 0)),
    ("back: d0 to A, d1 to B", (0, 1)),
    ("B's d1 to park, three lit diodes parked", (0, None)),
    ("d1 from park into B past three parked", (0, 1)),
)

FIRST_EDGE = 40e-6
SPACING = 140e-6
EDGE = 2e-9
STEP = 0.2e-6


def moved(before, after):
    """The outputs (0 for A, 1 for B) whose diode changes between two routes."""
    return {index for index in (0, 1) if before[index] != after[index]}


def gate_waveforms(vdd):
    """PWL points of each gate source over the whole sequence, with edges of EDGE."""
    routes = [START] + [route for _, route in MOVES]
    points = {name: [(0.0, level * vdd)] for name, level in gates(START).items()}
    for number in range(1, len(routes)):
        edge = FIRST_EDGE + (number - 1) * SPACING
        old, new = gates(routes[number - 1]), gates(routes[number])
        for name in points:
            if old[name] != new[name]:
                points[name] += [(edge, old[name] * vdd), (edge + EDGE, new[name] * vdd)]
    return points


def events():
    routes = [START] + [route for _, route in MOVES]
    return [(FIRST_EDGE + number * SPACING, moved(routes[number], routes[number + 1]))
            for number in range(len(MOVES))]


def settle_control(vdd, temp, lowrange):
    scale = 3 if lowrange else 1
    end = FIRST_EDGE + len(MOVES) * SPACING
    lines = [f"alterparam iph{k}={LIGHT[k] * scale:g}" for k in range(4)]
    lines += [f"alterparam diode_a={START[0]}", f"alterparam diode_b={START[1]}"]
    lines += spice.condition_control(vdd, temp, {"code_a": trim.NOMINAL_CODE, "code_b": trim.NOMINAL_CODE},
                                     lowrange)
    lines += ["op", f'.include "{ROOT / "benches" / "pair_opcheck.ctl"}"', "print biased"]
    for name, points in gate_waveforms(vdd).items():
        values = " ".join(f"{time:.9g} {level:g}" for time, level in points)
        lines.append(f"alter @v{name}[pwl] = [ {values} ]")
    lines += [
        "if biased",
        "  option method=gear",
        f"  tran {STEP:g} {end:g} 0 {STEP:g}",
        "  wrdata settle_outputs.txt i(vhold_a) i(vhold_b)",
        "end",
    ]
    return lines


def run(environ):
    folder = Path(environ["SIGNOFF_DIR"])
    vdd = spice.number(environ["SIGNOFF_VDD"], "SIGNOFF_VDD")
    temp = spice.number(environ["SIGNOFF_TEMP"], "SIGNOFF_TEMP")
    lowrange = spice.number(environ["SIGNOFF_LOWRANGE"], "SIGNOFF_LOWRANGE")
    netlist = spice.pair_netlist_text(ROOT, environ["SIGNOFF_HEADER"], environ["SIGNOFF_NETLIST"],
                                      title="photoamp pair select change", forcing=(), ramp=False)
    deck = folder / "pair_settle.spice"
    deck.write_text(spice.deck_text(netlist, settle_control(vdd, temp, lowrange)))
    text = spice.run_ngspice(deck, folder)
    bias = spice.read_figures(text, ("iref_ua", "im1_a_ua", "im1_b_ua", "biased"))
    if bias["biased"] != 1:
        print("pair_settle: operating point out of range; no figure printed", file=sys.stderr)
        return 0

    time, outputs = spice.read_wrdata(folder / "settle_outputs.txt", 2)
    figures = settle.measure(time, outputs, events())

    # every move, then the worst of each kind
    for number, result in enumerate(figures, 1):
        for kind, name in (("settle", "settle"), ("peak", "peak"), ("excursion", "other")):
            scale, unit = (1e6, "us") if kind == "settle" else (1e6, "ua")
            for index, value in sorted(result[kind].items()):
                print(f"{name}_{number}_{'ab'[index]}_{unit} = {value * scale:.6g}")
    for kind, name in (("settle", "settle_us"), ("excursion", "other_ua"), ("peak", "peak_ua")):
        value, number, index = settle.worst(figures, kind)
        print(f"{name} = {value * 1e6:.6g}")
        print(f"{name}_move = {number + 1}")
    return 0


if __name__ == "__main__":
    sys.exit(spice.bench_main("pair_settle", ENVIRONMENT, run))
