"""Gain-trim search for the photoamp channel."""

import math
import re
from dataclasses import dataclass
from pathlib import Path

from photoamp.spice import SpiceError, condition_control, deck_text, number, read_figures, run_ngspice

CODES = tuple(range(32))
NOMINAL_CODE = 16
TARGET_GAIN = 100.0
SEARCH_VDD = 1.8
SEARCH_TEMP = 27.0

IREF_DESIGN = 2.2e-6
IM1_DESIGN = 44e-6
BIAS_WINDOW = (0.5, 1.5)

SWEEP = ("40n", "60n", "20n")


@dataclass(frozen=True)
class Channel:
    """How a search reads one channel: the prefix of its printed points, the source that
    holds its output, the node (and .param) of its trim code, and the expression of the
    run that gives its forced current."""

    points: str
    hold: str
    code: str
    force: str


@dataclass(frozen=True)
class Search:
    """The sources that one DC sweep steps, the forcing source inside and the code source
    outside, and the channels that it trims together."""

    force: str
    code: str
    channels: tuple


SINGLE = Search("iforce", "vcode", (Channel("trim", "vhold", "code", '"i-sweep"'),))
# In the pair netlist, B's forcing source copies A's forced current (read at vforce_a) and
# B's code node sits on A's, so that one sweep steps both channels at once.
PAIR = Search("iforce_a", "vcode_a", (Channel("trim_a", "vhold_a", "code_a", '"i-sweep"'),
                                      Channel("trim_b", "vhold_b", "code_b", "i(vforce_a)")))



class TrimError(SpiceError):
    """A search or a bias reading that the trim cannot use."""


# control lines

def search_control(vdd=SEARCH_VDD, temp=SEARCH_TEMP, search=SINGLE, pick=False):
    """Every code in one DC sweep: the forcing source steps inside and the code source
    outside. Each point of the sweep costs about as much as an operating point from scratch
    here, so a search that sweeps code by code would gain nothing. With pick, the run also
    keeps the code of each channel whose slope is nearest the target in the control variable
    that chosen() names."""
    start, stop, step = SWEEP
    lines = condition_control(vdd, temp, {channel.code: NOMINAL_CODE for channel in search.channels})
    lines.append(f"dc {search.force} {start} {stop} {step} {search.code} {CODES[0]} {CODES[-1]} 1")
    for channel in search.channels:
        code_name, force_name, iout_name = point_names(channel)
        for index in range(2 * len(CODES)):
            lines += [
                f"let {code_name} = v({channel.code})[{index}]",
                f"let {force_name} = {channel.force}[{index}]",
                f"let {iout_name} = i({channel.hold})[{index}]",
                f"print {code_name} {force_name} {iout_name}",
            ]
        if pick:
            lines += _pick_control(channel)
    return lines


def _pick_control(channel):
    # A strictly smaller error wins, so ties keep the lower code, as in pick_code.
    name, force, iout = channel.points, channel.force, f"i({channel.hold})"
    lines = [f"let {name}_best_error = 1e30", f"let {name}_best = -1"]
    for index, code in enumerate(CODES):
        low, high = 2 * index, 2 * index + 1
        lines += [
            f"let {name}_slope = ({iout}[{high}] - {iout}[{low}]) / ({force}[{high}] - {force}[{low}])",
            f"let {name}_error = abs({name}_slope - {TARGET_GAIN:g})",
            f"if {name}_error lt {name}_best_error",
            f"  let {name}_best_error = {name}_error",
            f"  let {name}_best = {code}",
            "end",
        ]
    lines += [f"let {name}_chosen = {name}_best", f"print {name}_chosen", f'set {name}_chosen = "$&{name}_best"']
    return lines


def chosen(channel=SINGLE.channels[0]):
    """The control variable that holds the code a picking search chose."""
    return f"${channel.points}_chosen"


def chosen_codes(search=SINGLE):
    return {channel.code: chosen(channel) for channel in search.channels}


def bias_control(prefix, cores=("xdut.xcore",)):
    lines = ["op", f"let {prefix}_iref = (v(vdd) - v(xdut.xbias.sref)) / 34k"]
    names = [f"{prefix}_iref"]
    for index, core in enumerate(cores):
        name = f"{prefix}_im1" if len(cores) == 1 else f"{prefix}_im1_{'ab'[index]}"
        lines.append(f"let {name} = v({core}.nsl) / 8k")
        names.append(name)
    lines.append("print " + " ".join(names))
    return lines


def gain_control(name, force="50n", search=SINGLE):
    """Gain at 10 kHz of every channel of the search, named NAME for a single channel and
    NAME_a, NAME_b in the pair, whose two inputs carry the one forced current."""
    lines = [f"alter {search.force} dc={force}", f"alter @{search.force}[acmag] = 1", "ac lin 1 10k 10k"]
    for index, channel in enumerate(search.channels):
        figure = name if len(search.channels) == 1 else f"{name}_{'ab'[index]}"
        lines += [f"let {figure} = mag(i({channel.hold}))", f"print {figure}"]
    return lines


def switch_control(name="switch_ohm", force="150n"):
    return [
        f"alter iforce dc={force}",
        "op",
        f"let {name} = (v(pd) - v(xdut.xcore.rf_mid)) / {force}",
        f"print {name}",
    ]


def point_names(channel=SINGLE.channels[0]):
    """The names under which a search prints a channel's code, forced current and output current."""
    return tuple(f"{channel.points}_{part}" for part in ("code", "force", "iout"))


def read_points(text, channel=SINGLE.channels[0]):
    """Forced current and output current for each code, in the order printed."""
    code_name, force_name, iout_name = point_names(channel)
    line_pattern = re.compile(rf"^\s*({code_name}|{force_name}|{iout_name})\s*=(.*)$")
    points = {}
    record = None

    def close(record):
        missing = [name for name in (code_name, force_name, iout_name) if name not in record]
        if missing:
            raise TrimError(f"point for code {record.get(code_name)} lacks {', '.join(missing)}")
        points.setdefault(record[code_name], []).append((record[force_name], record[iout_name]))

    for line in text.splitlines():
        match = line_pattern.match(line)
        if not match:
            continue
        name, value = match.group(1), number(match.group(2).strip(), match.group(1))
        if name == code_name:
            if record is not None:
                close(record)
            if value != round(value) or value < 0:
                raise TrimError(f"{code_name} is not a code: {value!r}")
            record = {code_name: int(round(value))}
        elif record is None:
            raise TrimError(f"{name} printed before any {code_name}")
        elif name in record:
            raise TrimError(f"{name} printed twice for code {record[code_name]}")
        else:
            record[name] = value
    if record is not None:
        close(record)
    return points


def slopes_from_points(points, codes=CODES):
    missing = sorted(set(codes) - set(points))
    extra = sorted(set(points) - set(codes))
    if missing:
        raise TrimError(f"codes missing from the search: {missing}")
    if extra:
        raise TrimError(f"codes outside the search: {extra}")
    slopes = {}
    for code in codes:
        pair = points[code]
        if len(pair) != 2:
            raise TrimError(f"code {code} has {len(pair)} points; two are needed")
        (force_a, iout_a), (force_b, iout_b) = pair
        if math.isclose(force_a, force_b, rel_tol=1e-9, abs_tol=1e-15):
            raise TrimError(f"code {code} was forced twice at {force_a:g} A")
        slopes[code] = (iout_b - iout_a) / (force_b - force_a)
    return slopes


def slopes_from_text(text, codes=CODES, channel=SINGLE.channels[0]):
    return slopes_from_points(read_points(text, channel), codes)


# search

def run_search(netlist, folder, stem):
    """Run the search of every code on the channel netlist; the points of each code."""
    deck = Path(folder) / f"{stem}.spice"
    deck.write_text(deck_text(netlist, search_control()))
    return read_points(run_ngspice(deck, folder))


def run_trimmed(netlist, folder, stem, before, after, search=SINGLE):
    """One run: the control lines before, a picking search, then the control lines after,
    which reach the chosen codes through chosen(). Returns the run's output and the code of
    each channel, each checked against pick_code on the printed points."""
    deck = Path(folder) / f"{stem}.spice"
    deck.write_text(deck_text(netlist, [*before, *search_control(search=search, pick=True), *after]))
    text = run_ngspice(deck, folder)
    return text, chosen_in_run(text, search)


def chosen_in_run(text, search=SINGLE):
    codes = {}
    for channel in search.channels:
        expected = pick_code(slopes_from_text(text, channel=channel))
        name = f"{channel.points}_chosen"
        found = read_figures(text, (name,))[name]
        if found != expected:
            raise TrimError(f"the run chose code {found:g} for {channel.points}; its points give {expected}")
        codes[channel.code] = expected
    return codes


# choice and checks

def pick_code(slopes, target=TARGET_GAIN):
    if not slopes:
        raise TrimError("no slopes to choose from")
    best_code, best_error = None, math.inf
    for code in sorted(slopes):
        slope = slopes[code]
        if not math.isfinite(slope):
            raise TrimError(f"slope of code {code} is not finite")
        error = abs(slope - target)
        # Ties keep the lower code: codes run upwards and only a strictly nearer slope replaces it.
        if error < best_error:
            best_code, best_error = code, error
    return best_code


def bias_faults(iref, im1, condition):
    """Iref and M1's current against their design windows. im1 is one current, or a mapping
    of channel names to currents."""
    low, high = BIAS_WINDOW
    currents = [("Iref", iref, IREF_DESIGN)]
    if isinstance(im1, dict):
        currents += [(f"I(M1) of {name}", value, IM1_DESIGN) for name, value in im1.items()]
    else:
        currents.append(("I(M1)", im1, IM1_DESIGN))
    faults = []
    for name, value, design in currents:
        if not low * design <= value <= high * design:
            faults.append(
                f"{name} = {value:.3g} A at {condition}, outside {low * design:.3g} to {high * design:.3g} A"
            )
    return faults
