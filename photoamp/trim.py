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
    holds its output, the node (and .param) of its trim code, the expression of the run that
    gives its forced current, and the source that sets its code, which sits on the code node
    of the channel named by base when base is given."""

    points: str
    hold: str
    code: str
    force: str
    source: str
    base: str = ""


@dataclass(frozen=True)
class Search:
    """The forcing source that a search steps, the code source that the table sweeps, and
    the channels that it trims together."""

    force: str
    code: str
    channels: tuple


SINGLE = Search("iforce", "vcode", (Channel("trim", "vhold", "code", '"i-sweep"', "vcode"),))
# In the pair netlist, B's forcing source copies A's forced current (read at vforce_a) and
# B's code source sits on A's code node, so that one forcing source steps both channels and
# one sweep of vcode_a steps both codes in the table.
PAIR = Search("iforce_a", "vcode_a", (Channel("trim_a", "vhold_a", "code_a", '"i-sweep"', "vcode_a"),
                                      Channel("trim_b", "vhold_b", "code_b", "i(vforce_a)", "vcode_b", "trim_a")))

# The search halves a bracket of codes (LOW, HIGH), both outside the codes at first, with
# each slope it measures: a slope above the target moves LOW up to that code, any other
# moves HIGH down. It takes the slope to fall as the code rises, as the trim's resistor
# grows with the code; the model bench checks that on the whole table at each corner.
BRACKET = (CODES[0] - 1, CODES[-1] + 1)
STEPS = math.ceil(math.log2(BRACKET[1] - BRACKET[0]))


class TrimError(SpiceError):
    """A search or a bias reading that the trim cannot use."""


# control lines

def table_control(vdd=SEARCH_VDD, temp=SEARCH_TEMP):
    """The slope of every code of the single channel in one DC sweep, the forcing source
    inside and the code source outside, for the model bench and the datasheet's table. Each
    point costs about as much as an operating point from scratch here."""
    start, stop, step = SWEEP
    channel = SINGLE.channels[0]
    lines = condition_control(vdd, temp, NOMINAL_CODE)
    lines.append(f"dc {SINGLE.force} {start} {stop} {step} {SINGLE.code} {CODES[0]} {CODES[-1]} 1")
    for index in range(2 * len(CODES)):
        lines += _point_lines(channel, index)
    return lines


def _point_lines(channel, index):
    code_name, force_name, iout_name = point_names(channel)
    return [
        f"let {code_name} = v({channel.code})[{index}]",
        f"let {force_name} = {channel.force}[{index}]",
        f"let {iout_name} = i({channel.hold})[{index}]",
        f"print {code_name} {force_name} {iout_name}",
    ]


def search_control(vdd=SEARCH_VDD, temp=SEARCH_TEMP, search=SINGLE):
    """The bracketing search of every channel of the search at once, each step one DC sweep
    of the forcing source at each channel's middle code; then each channel's chosen code in
    the control variable that chosen() names. The bracket, the codes and the slopes are kept
    in the const plot, which every plot reads, at full precision; {p}_span marks the
    channels whose bracket is still open."""
    start, stop, step = SWEEP
    lines = condition_control(vdd, temp, {channel.code: NOMINAL_CODE for channel in search.channels})
    lines.append("setplot const")
    for channel in search.channels:
        p = channel.points
        lines += [f"let {p}_low = {BRACKET[0]}", f"let {p}_high = {BRACKET[1]}", f"let {p}_mid = {NOMINAL_CODE}",
                  f"let {p}_slope_low = 0", f"let {p}_slope_high = 0"]
    for _ in range(STEPS):
        lines.append("setplot const")
        lines.append("let search_open = 0")
        for channel in search.channels:
            p = channel.points
            lines += [f"let {p}_span = {p}_high - {p}_low", f"if {p}_span gt 1",
                      f"  let {p}_mid = floor(({p}_low + {p}_high) / 2)", "  let search_open = 1", "end"]
        lines.append("if search_open gt 0")
        for channel in search.channels:
            p = channel.points
            if channel.base:
                lines += [f"  let {p}_offset = {p}_mid - {channel.base}_mid",
                          f"  alter {channel.source} dc = $&{p}_offset"]
            else:
                lines.append(f"  alter {channel.source} dc = $&{p}_mid")
        lines += [f"  dc {search.force} {start} {stop} {step}", "  set search_plot = $curplot"]
        for channel in search.channels:
            p = channel.points
            lines.append(f"  if {p}_span gt 1")
            lines += ["    " + line for line in _point_lines(channel, 0) + _point_lines(channel, 1)]
            lines += [
                f"    let {p}_step = (i({channel.hold})[1] - i({channel.hold})[0])"
                f" / ({channel.force}[1] - {channel.force}[0])",
                "    setplot const",
                f"    let {p}_slope = {{$search_plot}}.{p}_step",
                f"    if {p}_slope gt {TARGET_GAIN:g}",
                f"      let {p}_low = {p}_mid",
                f"      let {p}_slope_low = {p}_slope",
                "    else",
                f"      let {p}_high = {p}_mid",
                f"      let {p}_slope_high = {p}_slope",
                "    end",
                "    setplot $search_plot",
                "  end",
            ]
        lines.append("end")
    lines.append("setplot const")
    for channel in search.channels:
        lines += _pick_control(channel)
    lines.append("setplot $search_plot")
    return lines


def _pick_control(channel):
    # The nearer of the bracket's two codes, the lower one on a tie, as in bracket_code; a
    # bracket open at one end takes its other code.
    p = channel.points
    return [
        f"let {p}_best = {p}_low",
        f"if {p}_low lt {CODES[0]}",
        f"  let {p}_best = {p}_high",
        "end",
        f"if {p}_low ge {CODES[0]}",
        f"  if {p}_high le {CODES[-1]}",
        f"    if abs({p}_slope_high - {TARGET_GAIN:g}) lt abs({p}_slope_low - {TARGET_GAIN:g})",
        f"      let {p}_best = {p}_high",
        "    end",
        "  end",
        "end",
        f"let {p}_chosen = {p}_best",
        f"print {p}_chosen",
        f'set {p}_chosen = "$&{p}_best"',
    ]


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


def measured_slopes(text, channel=SINGLE.channels[0]):
    """The slope of each code that a search measured, in the order measured."""
    points = read_points(text, channel)
    if not points:
        raise TrimError(f"the search printed no points for {channel.points}")
    outside = sorted(set(points) - set(CODES))
    if outside:
        raise TrimError(f"codes outside the trim: {outside}")
    return slopes_from_points(points, tuple(points))


# runs

def run_table(netlist, folder, stem):
    """The whole table of the single channel: the points of every code."""
    deck = Path(folder) / f"{stem}.spice"
    deck.write_text(deck_text(netlist, table_control()))
    return read_points(run_ngspice(deck, folder))


def run_trimmed(netlist, folder, stem, before, after, search=SINGLE):
    """One run: the control lines before, the search, then the control lines after, which
    reach the chosen codes through chosen(). Returns the run's output and the code of each
    channel, each checked against the search replayed on the printed points."""
    deck = Path(folder) / f"{stem}.spice"
    deck.write_text(deck_text(netlist, [*before, *search_control(search=search), *after]))
    text = run_ngspice(deck, folder)
    return text, chosen_in_run(text, search)


def chosen_in_run(text, search=SINGLE):
    """Each channel's chosen code, once the search replayed on its printed slopes visits the
    same codes in the same order and ends on the code that the run printed."""
    codes = {}
    for channel in search.channels:
        slopes = measured_slopes(text, channel)

        def slope_of(code, slopes=slopes, channel=channel):
            if code not in slopes:
                raise TrimError(f"the search of {channel.points} printed no slope for code {code}")
            return slopes[code]

        expected, visited = bracket_code(slope_of)
        if visited != list(slopes):
            raise TrimError(f"the search of {channel.points} measured codes {list(slopes)}; "
                            f"its own slopes lead through {visited}")
        name = f"{channel.points}_chosen"
        found = read_figures(text, (name,))[name]
        if found != expected:
            raise TrimError(f"the run chose code {found:g} for {channel.points}; its points give {expected}")
        codes[channel.code] = expected
    return codes


# choice and checks

def bracket_code(slope_of, target=TARGET_GAIN):
    """The search of search_control on a function from code to slope: the chosen code and
    the codes measured, in order."""
    low, high = BRACKET
    slope_low = slope_high = None
    visited = []
    while high - low > 1:
        middle = (low + high) // 2
        slope = slope_of(middle)
        if not math.isfinite(slope):
            raise TrimError(f"slope of code {middle} is not finite")
        visited.append(middle)
        if slope > target:
            low, slope_low = middle, slope
        else:
            high, slope_high = middle, slope
    if low < CODES[0]:
        return high, visited
    if high > CODES[-1]:
        return low, visited
    # Ties keep the lower code, as in pick_code.
    return (high if abs(slope_high - target) < abs(slope_low - target) else low), visited


def pick_code(slopes, target=TARGET_GAIN):
    """The code of a whole table whose slope is nearest the target."""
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


def falling(slopes):
    """A whole table whose slope falls at every step of the code, as the search assumes;
    a step that does not fall raises."""
    codes = sorted(slopes)
    if codes != list(CODES):
        raise TrimError(f"a whole table has codes {CODES[0]} to {CODES[-1]}, not {codes}")
    rises = [code for code in codes[1:] if not slopes[code] < slopes[code - 1]]
    if rises:
        raise TrimError(f"the slope does not fall from code {rises[0] - 1} to {rises[0]}: "
                        f"{slopes[rises[0] - 1]:.6g} then {slopes[rises[0]]:.6g}")
    return slopes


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
