#!/usr/bin/env python3
"""Wake of a sleeping channel of the pair, with a 50 nA diode selected on the same edge."""

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from photoamp import spice, trim, wake  # noqa: E402
from photoamp.register import gates  # noqa: E402

ENVIRONMENT = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "SIGNOFF_TEMP",
               "SIGNOFF_LOWRANGE", "SIGNOFF_BOTH")

# A wakes onto the lit d2. B either stays awake on d1 all along, or sleeps too and wakes onto
# d3 on the same write. Every diode is lit at 50 nA, three times that in the low range.
LIGHT = 50e-9
AWAKE = {0: (2, 1), 1: (2, 3)}

EDGE = 20e-6
EDGE_TIME = 2e-9
# The run goes on 600 us past the edge, so that the bypass opens inside it at every corner
# and the last 100 us check that nothing still moves.
AFTER = 600e-6
STEP = 0.5e-6
OPENING = 0.1


def asleep_route(both):
    return (None, None) if both else (None, AWAKE[both][1])


def waking(both):
    return ("a", "b") if both else ("a",)


def levels(route, both, asleep):
    """Gate and sleep levels (1 = high) of a route, with the sleeping channels' pins high."""
    found = dict(gates(route))
    for channel in "ab":
        found[f"sleep_{channel}"] = 1 if asleep and channel in waking(both) else 0
    return found


def edge_lines(both, vdd):
    before = levels(asleep_route(both), both, True)
    after = levels(AWAKE[both], both, False)
    lines = []
    for name in sorted(before):
        if before[name] != after[name]:
            points = [(0, before[name]), (EDGE, before[name]), (EDGE + EDGE_TIME, after[name])]
            values = " ".join(f"{time:.9g} {level * vdd:g}" for time, level in points)
            lines.append(f"alter @v{name}[pwl] = [ {values} ]")
    return lines


def route_params(route):
    return [f"alterparam diode_{channel}={-1 if diode is None else diode}" for channel, diode in zip("ab", route)]


def wake_control(vdd, temp, lowrange, both):
    scale = 3 if lowrange else 1
    codes = {"code_a": trim.NOMINAL_CODE, "code_b": trim.NOMINAL_CODE}
    lines = [f"alterparam iph{k}={LIGHT * scale:g}" for k in range(4)]

    # awake: the final value
    lines += route_params(AWAKE[both]) + ["alterparam sleep_a=0", "alterparam sleep_b=0"]
    lines += spice.condition_control(vdd, temp, codes, lowrange)
    lines += ["op", f'.include "{ROOT / "benches" / "pair_opcheck.ctl"}"',
              "let final_a = i(vhold_a)", "let final_b = i(vhold_b)", "let final_ng = v(xdut.ng_copy)",
              "let awake_biased = biased", "print final_a final_b final_ng awake_biased"]

    # asleep, then the write
    lines += route_params(asleep_route(both))
    lines += [f"alterparam sleep_{channel}={1 if channel in waking(both) else 0}" for channel in "ab"]
    lines += spice.condition_control(vdd, temp, codes, lowrange)
    lines += edge_lines(both, vdd)
    lines += [
        "option method=gear",
        f"tran {STEP:g} {EDGE + AFTER:g} 0 {STEP:g}",
        "let iref_trace = (v(vdd) - v(xdut.xbias.sref))/34k*1e6",
        "let iref_end_ua = iref_trace[length(iref_trace) - 1]",
        "print iref_end_ua",
        "wrdata wake_record.txt i(vhold_a) i(vhold_b) v(xdut.filt_a) v(xdut.filt_b) "
        "v(xdut.xsleep_a.hold_n) v(xdut.xsleep_b.hold_n)",
    ]
    return lines


def run(environ):
    folder = Path(environ["SIGNOFF_DIR"])
    vdd = spice.number(environ["SIGNOFF_VDD"], "SIGNOFF_VDD")
    temp = spice.number(environ["SIGNOFF_TEMP"], "SIGNOFF_TEMP")
    lowrange = spice.number(environ["SIGNOFF_LOWRANGE"], "SIGNOFF_LOWRANGE")
    both = int(spice.number(environ["SIGNOFF_BOTH"], "SIGNOFF_BOTH"))
    if both not in AWAKE:
        raise wake.WakeError(f"both is 0 or 1, not {both}")
    netlist = spice.pair_netlist_text(ROOT, environ["SIGNOFF_HEADER"], environ["SIGNOFF_NETLIST"],
                                      title="photoamp pair wake", forcing=(), ramp=False)
    deck = folder / "pair_wake.spice"
    deck.write_text(spice.deck_text(netlist, wake_control(vdd, temp, lowrange, both)))
    text = spice.run_ngspice(deck, folder)
    figures = spice.read_figures(text, ("final_a", "final_b", "final_ng", "awake_biased", "iref_end_ua"))
    low, high = (bound * trim.IREF_DESIGN * 1e6 for bound in trim.BIAS_WINDOW)
    if figures["awake_biased"] != 1 or not low < figures["iref_end_ua"] < high:
        print("pair_wake: operating point out of range; no figure printed", file=sys.stderr)
        return 0

    time, (out_a, out_b, filt_a, filt_b, hold_a, hold_b) = spice.read_wrdata(folder / "wake_record.txt", 6)
    traces = {"a": (out_a, filt_a, hold_a), "b": (out_b, filt_b, hold_b)}
    holds = {}
    for channel in waking(both):
        _, filt, hold = traces[channel]
        holds[channel] = wake.crossing(time, hold, EDGE, vdd / 2) - EDGE
        # What is left for the filter's own 235 us is its distance from where ng_copy settles
        # awake, read as the bypass gate starts to rise, before its own kick lands.
        opening = wake.crossing(time, hold, EDGE, OPENING * vdd)
        distance = wake.value_at(time, filt, opening) - figures["final_ng"]
        print(f"hold_{channel}_us = {holds[channel] * 1e6:.6g}")
        print(f"filter_{channel}_mv = {distance * 1e3:.6g}")
    times = {}
    for channel in waking(both):
        times[channel], reason = wake.wake_figure(time, traces[channel][0], EDGE, figures[f"final_{channel}"])
        if reason:
            print(f"pair_wake: channel {channel.upper()}: {reason}; its wake is given as the record's length",
                  file=sys.stderr)
        print(f"wake_{channel}_us = {times[channel] * 1e6:.6g}")

    # the slowest wake and the shortest hold of the run
    print(f"wake_us = {wake.worst(times)[0] * 1e6:.6g}")
    print(f"hold_us = {min(holds.values()) * 1e6:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(spice.bench_main("pair_wake", ENVIRONMENT, run))
