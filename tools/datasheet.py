#!/usr/bin/env python3
"""Writes the README's results table, doc/datasheet.md and its plots from signoff's output."""

import argparse
import csv
import datetime
import re
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import pair_settle  # noqa: E402
from photoamp import trim  # noqa: E402
from photoamp.spice import SpiceError, read_figures  # noqa: E402

BEGIN = "<!-- results: written by tools/datasheet.py -->"
END = "<!-- end of results -->"
PAIR_BEGIN = "<!-- pair results: written by tools/datasheet.py -->"
PAIR_END = "<!-- end of pair results -->"
PAIR_PREFIX = "| pair:"
REGISTER_BEGIN = "<!-- register results: written by tools/datasheet.py -->"
REGISTER_END = "<!-- end of register results -->"
REGISTER_PREFIX = "| register:"

# noise breakdown groups, by instance path
GROUPS = (
    ("Rf (twelve units and the trim piece)", r"xcore\.xrf[12]"),
    ("M1", r"xcore\.xm1$"),
    ("TIA load and its resistor", r"xcore\.(xmload|xrsl)$"),
    ("M2 and its cascode", r"xcore\.(xm2|xmc2)$"),
    ("range switch and its gate drive", r"xcore\.(xsw[pn]|xinv[pn]|xramp\w+|x[pn](source|up|down|sink)|xcgate[pn])$"),
    ("Rg with its trim segments and switches", r"xcore\.(xrg\w*|xsw[0-4])$"),
    ("follower sink and its resistor", r"xcore\.(xmsink|xrss[a-e])$"),
    ("MNfb, MNcopy and their resistors", r"xcore\.(xm(fb|copy)|xr(fb|copy)[a-c])$"),
    ("mirror", r"xmirror\."),
    ("bias block", r"xbias\."),
    ("photodiode shunt", r"xpd\."),
)


# the channel's drawn blocks, each with its own analog configuration: what that run judges
DRAWN = ("bias", "core", "mirror", "select", "park", "replica", "filter", "sleep")
DRAWN_WORDS = {
    "bias": "the drawn reference, and its start-up time with the reference alone and the channel's gate loads",
    "core": "the drawn core, and the noise row on the whole channel with the extracted core",
    "mirror": "the drawn mirror, and its output noise at 10 kHz referred to the channel's input",
    "select": "the drawn select block, and the on-resistance of d0's switches to both channels at 100 nA",
    "park": "the drawn park node, and its offset from both channel inputs with 0 and 1.2 uA parked",
    "replica": "the drawn replica, and its ng against the reference's",
    "filter": "the drawn nbias filter of one channel, and its time constant",
    "sleep": "the drawn sleep cell, and how long it holds the filter bypass on after a wake",
}
DRAWN_NAMES = {"bias": "reference", "core": "core", "mirror": "mirror", "select": "select block",
               "park": "park node", "replica": "replica", "filter": "filter", "sleep": "sleep cell"}

# the benches of the schematic run that the extraction table compares, as the Makefile runs them
# into build/schematic
SCHEMATIC_BENCHES = ("trim", "bandwidth", "noise", "standing", "startup", "pair_noise", "pair_bandwidth", "pair_park",
                     "pair_wake")

# standing current over mismatch, written by make yield
YIELD_RECORD = ROOT / "records" / "standing_yield.toml"

# schematic against extraction: row, its conditions after the corner, words, unit, how the
# change is taken, budget (None: printed, no budget)
EXTRACTION_BUDGET = (
    ("gain_untrimmed", "", "untrimmed gain at code 16", "A/A", "moved", 0.55),
    ("bandwidth", "", "-3 dB bandwidth", "kHz", "lost", 3.0),
    ("noise", "", "input noise at 10 kHz", "fA/rtHz", "added", 5.0),
    ("standing", " lowrange=1 vout=0.5", "standing current, low range, 0.5 V", "uA", "moved", None),
    ("startup", "", "start-up time", "us", "added", None),
    ("pair_noise_a", "", "pair: A's input noise at 10 kHz", "fA/rtHz", "added", None),
    ("pair_bandwidth_a", "", "pair: A's -3 dB bandwidth", "kHz", "lost", None),
    ("pair_switch_a", "", "pair: d0's switch to A", "Ohm", "moved", None),
    ("pair_park_a", " parked=1.2e-06", "pair: park less A's input, 1.2 uA parked", "mV", "added", None),
    ("pair_wake", " both=1 lowrange=0", "pair: wake of both channels, high range", "us", "added", None),
)
CORNERS = ("tt", "ss_cold", "ff_hot")

PINS = (
    ("vdd, vss", "supply", "1.62 to 1.98 V"),
    ("pd", "analog in", "photodiode anode, cathode at vdd; held one VSG below vdd"),
    ("iout", "analog out", "current into a node held at 0.1 to 0.5 V"),
    ("lo", "digital in", "1 selects the low range (33.3 A/A)"),
    ("trim4..trim0", "digital in", "static gain code; a larger code gives a lower gain, 16 is mid-scale, "
                                   "one step is about 0.55 %"),
)

CONDITIONS = (
    ("supply", "1.62 to 1.98 V"),
    ("temperature", "0 to 70 C"),
    ("photodiode capacitance", "4.7 to 70 pF"),
    ("photocurrent, high range", "0 to 100 nA"),
    ("photocurrent, low range", "0 to 300 nA"),
    ("output node", "held at 0.1 to 0.5 V"),
    ("corners judged", "tt (1.8 V, 27 C), ss_cold (ss, 1.62 V, 0 C, res and cap high), "
                       "ff_hot (ff, 1.98 V, 70 C, res and cap low)"),
)

# model bench figures: transistors against the model, then the fitted parameters
MODEL_AGAINST = (
    ("trimmed gain at 10 kHz", "A/A", "chain_gain", "model_gain", "gain_error_pct"),
    ("-3 dB bandwidth", "kHz", "chain_f3db_khz", "model_f3db_khz", "f3db_error_pct"),
    ("standing current", "uA", "chain_standing_ua", "model_standing_ua", "standing_error_pct"),
    ("input noise at 10 kHz", "fA/rtHz", "chain_noise_fa", "model_noise_fa", "noise_error_pct"),
)
MODEL_PARAMETERS = (
    ("vsg_v", "vsg", "V", "pd below vdd at zero light (core run)"),
    ("rin_kohm", "rin", "kOhm", "input resistance at low frequency (core run)"),
    ("rin_hf_kohm", "rin_hf", "kOhm", "input resistance above fin (core run)"),
    ("fin_khz", "fin", "kHz", "where the input resistance steps down (core run)"),
    ("fit_gain", "gain", "A/A", "core times mirror at low frequency, at the trimmed code"),
    ("core_f0_khz", "core_f0", "kHz", "natural frequency of the core's section"),
    ("core_q", "core_q", "", "quality factor of the core's section"),
    ("mirror_f0_khz", "mirror_f0", "kHz", "natural frequency of the mirror's section"),
    ("mirror_q", "mirror_q", "", "quality factor of the mirror's section"),
    ("i0_ua", "i0", "uA", "mirror output at the core's dark copy current"),
    ("in_white_fa", "in_white", "fA/rtHz", "white input noise (both blocks, 100 Hz to 10 kHz fit)"),
    ("f_corner_hz", "f_corner", "Hz", "1/f corner of the input noise"),
)
NOISE_POINTS = (
    ("noise_density_10hz", "input noise at 10 Hz", "fA/rtHz"),
    ("noise_density_100hz", "input noise at 100 Hz", "fA/rtHz"),
    ("noise_density_1khz", "input noise at 1 kHz", "fA/rtHz"),
    ("noise_density_10khz", "input noise at 10 kHz", "fA/rtHz"),
    ("noise_density_100khz", "input noise at 100 kHz", "fA/rtHz"),
    ("noise_density_1mhz", "input noise at 1 MHz", "fA/rtHz"),
    ("noise_band", "input noise over 20 Hz to 40 kHz", "pA rms"),
)
LINEARITY_POINTS = (
    ("dc_slope_high", "DC slope, high range", "A/A"),
    ("nonlinearity_high", "largest deviation, high range", "% of span"),
    ("dc_slope_low", "DC slope, low range", "A/A"),
    ("nonlinearity_low", "largest deviation, low range", "% of span"),
)
PAIR_PINS = (
    ("vdd, vss", "supply", "1.62 to 1.98 V, shared by both channels"),
    ("d0..d3", "analog in", "photodiode anodes, cathodes at vdd; each goes to A, to B or to the park node"),
    ("iout_a, iout_b", "analog out", "each channel's output current into a node held at 0.1 to 0.5 V"),
    ("lo_a, lo_b", "digital in", "1 selects a channel's low range"),
    ("trim_a4..trim_a0, trim_b4..trim_b0", "digital in", "each channel's static gain code, as the single channel's"),
    ("a0_n..a3_n, b0_n..b3_n, p0_n..p3_n", "digital in", "switch gates, active low: ak_n joins dk to channel A, bk_n "
                                                         "to channel B, pk_n to the park node"),
    ("sleep_a, sleep_b", "digital in", "1 puts a channel to sleep and 0 wakes it; the register sets each from the "
                                       "channel's en bit"),
)
PAIR_ROWS = (
    ("pair_gain_a", "A's trimmed gain at 10 kHz, 50 nA, 27 C", "A/A"),
    ("pair_gain_b", "B's trimmed gain at 10 kHz, 50 nA, 27 C", "A/A"),
    ("pair_match", "gain match after trim", "%"),
    ("pair_noise_a", "A's input noise at 10 kHz, 100 nA", "fA/rtHz"),
    ("pair_noise_b", "B's input noise at 10 kHz, 100 nA", "fA/rtHz"),
    ("pair_switch_a", "on-resistance of d0's switch to A", "Ohm"),
    ("pair_switch_b", "on-resistance of d1's switch to B", "Ohm"),
    ("pair_bandwidth_a", "A's -3 dB frequency", "kHz"),
    ("pair_bandwidth_b", "B's -3 dB frequency", "kHz"),
    ("pair_phase_margin_a", "A's transimpedance-loop phase margin, 4.7 and 70 pF, both ranges", "deg"),
    ("pair_phase_margin_b", "B's transimpedance-loop phase margin, 4.7 and 70 pF, both ranges", "deg"),
    ("pair_crosstalk_ab", "crosstalk from A's input to B's output, 20 Hz to 40 kHz", "dB"),
    ("pair_crosstalk_ba", "crosstalk from B's input to A's output, 20 Hz to 40 kHz", "dB"),
    ("pair_park_a", "park less A's input, 0 and 1.2 uA parked", "mV"),
    ("pair_park_b", "park less B's input, 0 and 1.2 uA parked", "mV"),
    ("pair_settle", "settling to 1 % after a select change, both ranges", "us"),
    ("pair_other_channel", "the other channel's excursion, both ranges", "uA"),
    ("pair_select_peak", "peak distance of a moved output from its new level", "uA"),
    ("pair_startup", "reference start-up with three filters charging", "us"),
    ("pair_wake", "wake to 1 % with a 50 nA diode, both ranges, one or both channels", "us"),
    ("pair_wake_hold", "filter bypass held on after a wake", "us"),
    ("pair_sleep_supply", "supply with both channels asleep", "uA"),
    ("pair_sleep_output_a", "A's output asleep, into 0.1 and 0.5 V", "nA"),
    ("pair_sleep_output_b", "B's output asleep, into 0.1 and 0.5 V", "nA"),
    ("pair_neighbour_a", "A's excursion while B sleeps and wakes, both ranges", "uA"),
    ("pair_neighbour_b", "B's excursion while A sleeps and wakes, both ranges", "uA"),
    ("pair_standing_a", "A's standing current, d3 or none, B awake or asleep", "uA"),
    ("pair_standing_b", "B's standing current, d3 or none, A awake or asleep", "uA"),
)
# the wake bench's cases: (words, both channels waking, low range)
WAKE_CASES = (
    ("wake, one channel, high range", 0, 0),
    ("wake, one channel, low range", 0, 1),
    ("wake, both channels, high range", 1, 0),
    ("wake, both channels, low range", 1, 1),
)
# the pair routed by its register under d_cosim, at every corner
REGISTER_ROWS = (
    ("register_gain_a", "A's gain at 10 kHz from the lit diode d2, code 16", "A/A"),
    ("register_standing_b", "B's standing current from the dark diode d3", "uA"),
    ("register_gain_b_swapped", "B's gain from d2 after the swap", "A/A"),
    ("register_standing_a_swapped", "A's standing current from d3 after the swap", "uA"),
    ("register_sleep_gain_a", "A's gain from d2 with B asleep", "A/A"),
    ("register_sleep_iout_b", "B's output asleep", "nA"),
    ("register_gates_gain_a", "gate level: A's gain from d2", "A/A"),
    ("register_gates_standing_b", "gate level: B's standing current from d3", "uA"),
    ("register_gates_gain_b_swapped", "gate level: B's gain from d2 after the swap", "A/A"),
    ("register_gates_standing_a_swapped", "gate level: A's standing current after the swap", "uA"),
    ("register_gates_sleep_gain_a", "gate level: A's gain with B asleep", "A/A"),
    ("register_gates_sleep_iout_b", "gate level: B's output asleep", "nA"),
)
# the flow's figures, judged once at its own Liberty corners
FLOW_ROWS = (
    ("register_setup_slow", "setup slack, slow corner (ss, 100 C, 1.60 V)", "ns"),
    ("register_hold_slow", "hold slack, slow corner", "ns"),
    ("register_setup_fast", "setup slack, fast corner (ff, -40 C, 1.95 V)", "ns"),
    ("register_hold_fast", "hold slack, fast corner", "ns"),
    ("register_route_drc", "DRC errors after detailed routing", ""),
    ("register_antenna", "nets with antenna violations", ""),
    ("register_area", "standard-cell area", "um2"),
)
LOGIC_FIGURES = (
    ("checks", "checks made by the testbench", ""),
    ("failures", "failed checks", ""),
    ("flops", "flip-flops after synthesis", ""),
    ("latches", "latches after synthesis", ""),
    ("cell_area_um2", "cell area of the synthesised netlist (tt library)", "um2"),
)
RANGE_ROWS = (
    ("range_spike_up", "spike after lo rises", "uA"),
    ("range_spike_down", "spike after lo falls", "uA"),
    ("range_settle_up", "settling to 1 % after lo rises", "us"),
    ("range_settle_down", "settling to 1 % after lo falls", "us"),
    ("range_step", "settled step at 50 nA", "uA"),
)


class DatasheetError(Exception):
    """An input that the datasheet cannot be written from."""


def read_text(path):
    if not path.is_file():
        raise DatasheetError(f"{path} is missing; run the step that makes it first")
    return path.read_text()


def verdict(log_text):
    lines = [line for line in log_text.splitlines() if line.strip()]
    if not lines or not lines[-1].startswith("SIGNOFF "):
        raise DatasheetError("the sign-off log does not end in a verdict")
    return lines[-1].strip()


def results_table(table_text):
    rows = [line for line in table_text.splitlines() if line.startswith("|")]
    if len(rows) < 3 or not rows[0].startswith("| Row | Limit | Worst"):
        raise DatasheetError("the sign-off table has no rows")
    return rows


def noise_breakdown(text):
    values = {}
    for line in text.splitlines():
        match = re.match(r"^(\S+)\s*=\s*(\S+)$", line.strip())
        if match:
            values[match[1]] = float(match[2])
    for name in ("onoise_spectrum", "inoise_spectrum"):
        if name not in values:
            raise DatasheetError(f"the noise breakdown has no {name}")
    gain = values["onoise_spectrum"] / values["inoise_spectrum"]
    power = {label: 0.0 for label, _ in GROUPS}
    other = 0.0
    for name, value in values.items():
        if not name.startswith("onoise") or name.endswith(("_spectrum", "_total")):
            continue
        if re.search(r"(_thermal|_1overf|\.1overf|\.id|\.rd|\.rs)$", name):
            continue
        path = re.sub(r"^onoise(_r)?\.(m\.)?", "", name)
        path = re.sub(r"\.(msky130\w*|rbody|rhead)$", "", path)
        label = next((label for label, pattern in GROUPS if re.search(pattern, path)), None)
        if label is None:
            other += value ** 2
        else:
            power[label] += value ** 2
    rows = [(label, (total ** 0.5) / gain * 1e15) for label, total in power.items()]
    rows.append(("everything else", (other ** 0.5) / gain * 1e15))
    return values["inoise_spectrum"] * 1e15, gain, rows


def read_values(text):
    """Row values of one run's values.csv, keyed by (row, where)."""
    reader = csv.DictReader(text.splitlines())
    if reader.fieldnames != ["row", "where", "value", "unit", "netlist"]:
        raise DatasheetError("the values file has no row,where,value,unit,netlist header")
    values = {}
    for record in reader:
        try:
            values[(record["row"], record["where"])] = float(record["value"])
        except (TypeError, ValueError):
            raise DatasheetError(f"{record['row']} at {record['where']} has no number") from None
    return values


def block_netlist(folder, block):
    """'extracted' or 'schematic': the netlist of one block that a signoff run folder simulated.

    values.csv cannot tell: its netlist column names the run's kind, not each block's."""
    netlists = folder / "netlists"
    extracted, schematic = netlists / f"{block}.spice", netlists / f"{block}.schematic.spice"
    if extracted.is_file():
        first = extracted.read_text().split("\n", 1)[0]
        if "extracted" in first:
            return "extracted"
        raise DatasheetError(f"{extracted} does not say that it is extracted")
    if schematic.is_file():
        return "schematic"
    raise DatasheetError(f"{netlists} holds no {block} netlist")


def run_values(folder, netlist):
    """Row values of a run folder, which must have simulated the named netlist of every drawn block."""
    for block in DRAWN:
        found = block_netlist(folder, block)
        if found != netlist:
            raise DatasheetError(f"{folder} simulated the {found} {block}, not the {netlist} one")
    return read_values(read_text(folder / "spec" / "values.csv"))


def extraction_rows(schematic, extracted):
    """(words, corner, schematic, extracted, change, unit of change, within budget) for each budget row."""
    rows = []
    for row, where, words, unit, kind, budget in EXTRACTION_BUDGET:
        for corner in CORNERS:
            key = (row, corner + where)
            for values, netlist in ((schematic, "schematic"), (extracted, "extracted")):
                if key not in values:
                    raise DatasheetError(f"the {netlist} run has no {row} at {corner}")
            before, after = schematic[key], extracted[key]
            if kind == "moved":
                change, change_unit = (after - before) / before * 100, "%"
                within = budget is None or abs(change) < budget
            elif kind == "lost":
                change, change_unit = before - after, unit
                within = budget is None or change <= budget
            else:
                change, change_unit = after - before, unit
                within = budget is None or change <= budget
            rows.append((words, corner, before, after, change, change_unit, within))
    return rows


def extraction_table(rows):
    budget = {words: (kind, limit) for _, _, words, _, kind, limit in EXTRACTION_BUDGET}
    lines = ["| Figure | Corner | Schematic | Extracted | Change | Budget | Status |", "|---" * 7 + "|"]
    for words, corner, before, after, change, change_unit, within in rows:
        kind, limit = budget[words]
        if limit is None:
            bound, status = "none", "printed"
        else:
            bound = f"under {limit} %" if kind == "moved" else f"at most {limit} {change_unit} {kind}"
            status = "within" if within else "over budget"
        lines.append(f"| {words} | {corner} | {before:.5g} | {after:.5g} | {change:+.3g} {change_unit} ({kind}) | "
                     f"{bound} | {status} |")
    return lines


def drawn_area(log_text, block):
    """The block's drawn area in um2, from the figures line of its sign-off log."""
    match = re.search(rf"^figures:.*\b{block}\.area_um2=([0-9.eE+-]+)", log_text, re.MULTILINE)
    if not match:
        raise DatasheetError(f"the {block} sign-off log prints no {block}.area_um2")
    return float(match[1])


def yield_table(text):
    """The run line and the table of the standing-current record written by make yield."""
    try:
        record = tomllib.loads(text)
        lines = ["| Corner | Conditions | Limit | Samples | Mean (uA) | Sigma (uA) | Least (uA) | Greatest (uA) | "
                 "Margin (sigma) |", "|---" * 9 + "|"]
        commands, netlists = [], set()
        for corner in ("ss_cold", "ff_hot"):
            case = record[corner]
            conditions = " ".join(part for part in case["command"].split() if "=" in part)
            lines.append(f"| {corner} | {conditions} | {case['limit']} | {case['samples']} | {case['mean_ua']:.3f} | "
                         f"{case['sigma_ua']:.3f} | {case['least_ua']:.3f} | {case['greatest_ua']:.3f} | "
                         f"{case['sigmas_to_limit']:.2f} |")
            commands.append(f"`{case['command']}`")
            netlists.add(case["netlist"])
        command = (f"From `make yield` at commit {record['commit']} on {record['date']}, which ran "
                   + " and ".join(commands) + f". signoff marked the runs' netlists `{', '.join(sorted(netlists))}`")
        command += " (every drawn block from its extracted layout)." if netlists == {"configured"} else "."
    except (tomllib.TOMLDecodeError, KeyError, TypeError, ValueError) as error:
        raise DatasheetError(f"the standing-current record cannot be read: {error}") from None
    return command, lines


def printed_figures(text, names):
    """The value printed once as 'name = number' for each of names."""
    try:
        return read_figures(text, names)
    except SpiceError as error:
        raise DatasheetError(f"the run printed no usable figure: {error}") from None


def model_figures(folder):
    """The model bench's printed figures at each corner, from its command logs."""
    names = ["code"] + [name for row in MODEL_AGAINST for name in row[2:]]
    names += [name for name, *_ in MODEL_PARAMETERS]
    return {corner: printed_figures(read_text(folder / corner / "command.log"), names) for corner in CORNERS}


def model_tables(figures):
    against = ["| Figure | Corner | Transistors | Model | Apart |", "|---|---|---|---|---|"]
    for words, unit, chain, model, apart in MODEL_AGAINST:
        for corner in CORNERS:
            values = figures[corner]
            against.append(f"| {words} ({unit}) | {corner} | {values[chain]:.5g} | {values[model]:.5g} | "
                           f"{values[apart]:.2f} % |")
    parameters = ["| Parameter | Unit | " + " | ".join(CORNERS) + " | From |", "|---" * (len(CORNERS) + 3) + "|"]
    parameters.append("| trim code | | " + " | ".join(f"{figures[corner]['code']:.0f}" for corner in CORNERS) +
                      " | the trim search at 1.8 V and 27 C |")
    for name, parameter, unit, words in MODEL_PARAMETERS:
        cells = " | ".join(f"{figures[corner][name]:.4g}" for corner in CORNERS)
        parameters.append(f"| {parameter} | {unit} | {cells} | {words} |")
    return against, parameters


def trim_table(table_text, chosen):
    """Slope of every code from the whole table, in four columns of eight codes."""
    try:
        slopes = trim.slopes_from_text(table_text)
    except SpiceError as error:
        raise DatasheetError(f"the trim table log cannot be read: {error}") from None
    if chosen not in slopes:
        raise DatasheetError(f"the chosen code {chosen} is not in the table")
    lines = ["| Code | Slope (A/A) " * 4 + "|", "|---|---" * 4 + "|"]
    for first in range(8):
        cells = []
        for code in range(first, 32, 8):
            mark = " (chosen)" if code == chosen else ""
            cells.append(f"| {code}{mark} | {slopes[code]:.3f} ")
        lines.append("".join(cells) + "|")
    return lines


def search_codes(search_text):
    """The codes that the trim search measured, in order, once its replay agrees with the run."""
    try:
        trim.chosen_in_run(search_text)
        return list(trim.measured_slopes(search_text))
    except SpiceError as error:
        raise DatasheetError(f"the trim search log cannot be read: {error}") from None


def figure_table(values, rows):
    """One line a row of values.csv, a column a corner."""
    lines = ["| Figure | Unit | " + " | ".join(CORNERS) + " |", "|---" * (len(CORNERS) + 2) + "|"]
    for row, words, unit in rows:
        cells = []
        for corner in CORNERS:
            if (row, corner) not in values:
                raise DatasheetError(f"the sign-off run has no {row} at {corner}")
            cells.append(f"{values[(row, corner)]:.4g}")
        lines.append(f"| {words} | {unit} | " + " | ".join(cells) + " |")
    return lines


def pair_table(values, rows):
    """One line a row, a column a corner; a row judged at several conditions shows their span."""
    lines = ["| Figure | Unit | " + " | ".join(CORNERS) + " |", "|---" * (len(CORNERS) + 2) + "|"]
    for row, words, unit in rows:
        cells = []
        for corner in CORNERS:
            found = [value for (name, where), value in values.items()
                     if name == row and where.split()[0] == corner and "sample" not in where]
            if not found:
                raise DatasheetError(f"the sign-off run has no {row} at {corner}")
            low, high = min(found), max(found)
            cells.append(f"{low:.4g}" if low == high else f"{low:.4g} to {high:.4g}")
        lines.append(f"| {words} | {unit} | " + " | ".join(cells) + " |")
    return lines


def sleep_table(spec):
    """Each wake case, the shortest hold, the filter's largest distance from ng_copy's awake
    level as the bypass opens, and each sleeping channel's own current, a column a corner."""
    wakes = {corner: {} for corner in CORNERS}
    for _, both, lowrange in WAKE_CASES:
        for corner in CORNERS:
            text = read_text(spec / "pair_wake" / f"{corner}_both_{both}_lowrange_{lowrange}" / "command.log")
            channels = "ab" if both else "a"
            names = ["wake_us", "hold_us"] + [f"filter_{channel}_mv" for channel in channels]
            wakes[corner][both, lowrange] = printed_figures(text, names)
    lines = ["| Figure | Unit | " + " | ".join(CORNERS) + " |", "|---" * (len(CORNERS) + 2) + "|"]
    for words, both, lowrange in WAKE_CASES:
        cells = [f"{wakes[corner][both, lowrange]['wake_us']:.4g}" for corner in CORNERS]
        lines.append(f"| {words} | us | " + " | ".join(cells) + " |")
    holds = [min(case["hold_us"] for case in wakes[corner].values()) for corner in CORNERS]
    lines.append("| shortest bypass hold | us | " + " | ".join(f"{hold:.4g}" for hold in holds) + " |")
    distances = []
    for corner in CORNERS:
        found = [value for case in wakes[corner].values() for name, value in case.items() if name.startswith("filter_")]
        distances.append(max(found, key=abs))
    lines.append("| filter less ng_copy's awake level as the bypass opens, largest | mV | " +
                 " | ".join(f"{distance:.3g}" for distance in distances) + " |")
    for channel in "ab":
        cells = []
        for corner in CORNERS:
            text = read_text(spec / "pair_sleep" / f"{corner}_vout_0.1" / "run.log")
            cells.append(f"{printed_figures(text, (f'own_{channel}_na',))[f'own_{channel}_na']:.3g}")
        lines.append(f"| {channel.upper()}'s own supply current asleep | nA | " + " | ".join(cells) + " |")
    return lines


def sample_span(values, row):
    """Least and greatest value of a row over its mismatch samples."""
    found = [value for (name, where), value in values.items() if name == row and "sample" in where]
    if not found:
        raise DatasheetError(f"the sign-off run has no samples of {row}")
    return min(found), max(found), len(found)


def pair_moves(text, labels):
    """Per-move table of the pair_settle bench: the moved channels' settling and peak, the
    held channel's excursion."""
    names = []
    for number in range(1, len(labels) + 1):
        for channel in "ab":
            names += [f"settle_{number}_{channel}_us", f"peak_{number}_{channel}_ua", f"other_{number}_{channel}_ua"]
    present = [name for name in names if re.search(rf"^{name}\s*=", text, re.MULTILINE)]
    figures = printed_figures(text, present)
    lines = ["| Move | A | B |", "|---|---|---|"]
    for number, label in enumerate(labels, 1):
        cells = []
        for channel in "ab":
            settle = figures.get(f"settle_{number}_{channel}_us")
            peak = figures.get(f"peak_{number}_{channel}_ua")
            other = figures.get(f"other_{number}_{channel}_ua")
            if settle is not None and peak is not None and other is None:
                cells.append(f"settles in {settle:.3g} us, peak {peak:.3g} uA")
            elif other is not None and settle is None:
                cells.append(f"held, moves {other * 1e3:.3g} nA")
            else:
                raise DatasheetError(f"move {number} has no single figure for channel {channel.upper()}")
        lines.append(f"| {number}. {label} | " + " | ".join(cells) + " |")
    return lines


DOPPLER_FIGURES = (
    ("gain_10k", "model gain at 10 kHz", "A/A", "{:.2f}"),
    ("m1_in_hz", "signal M1 at the input", "Hz", "{:.1f}"),
    ("m1_out_hz", "signal M1 at the output, referred to the input", "Hz", "{:.1f}"),
    ("m1_ratio", "M1 kept, output over input", "", "{:.4f}"),
    ("mean_freq_in_hz", "mean Doppler frequency at the input", "Hz", "{:.0f}"),
    ("mean_freq_out_hz", "mean Doppler frequency at the output", "Hz", "{:.0f}"),
    ("noise_rms_pa", "input noise over 20 Hz to 40 kHz", "pA rms", "{:.2f}"),
    ("noise_m1_hz", "noise M1", "Hz", "{:.4g}"),
    ("noise_to_signal_m1", "noise M1 over signal M1", "", "{:.3g}"),
)


def doppler_record(text):
    """The command line and, for each corner, its figures or the reason it failed."""
    lines = text.splitlines()
    if not lines or not lines[0].startswith("# ") or " from " not in lines[0]:
        raise DatasheetError("the Doppler record has no header naming its command")
    command = lines[0].split(" from ", 1)[1].split(", with the model cards", 1)[0]
    results = {}
    for corner in CORNERS:
        failed = [line.partition("=")[2].strip() for line in lines if line.startswith(f"{corner}.failed ")]
        if failed:
            results[corner] = failed[0] or "no reason given"
            continue
        names = [f"{corner}.{name}" for name, *_ in DOPPLER_FIGURES]
        figures = printed_figures(text, names)
        results[corner] = {name: figures[f"{corner}.{name}"] for name, *_ in DOPPLER_FIGURES}
    return command, results


def doppler_table(results):
    lines = ["| Figure | Unit | " + " | ".join(CORNERS) + " |", "|---" * (len(CORNERS) + 2) + "|"]
    for name, words, unit, form in DOPPLER_FIGURES:
        cells = ["failed" if isinstance(results[corner], str) else form.format(results[corner][name])
                 for corner in CORNERS]
        lines.append(f"| {words} | {unit} | " + " | ".join(cells) + " |")
    failures = [f"The record failed at {corner}: {reason}" for corner, reason in results.items()
                if isinstance(reason, str)]
    return lines + ([""] + failures if failures else [])


def read_curve(path):
    points = []
    for line in read_text(path).splitlines():
        words = line.split()
        if len(words) >= 2:
            points.append((float(words[0]), float(words[1])))
    if len(points) < 10:
        raise DatasheetError(f"{path} holds too few points")
    return points


def plot(curves, spectra, folder):
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    def draw(file_name, title, unit, series, limit=None):
        figure, axes = pyplot.subplots(figsize=(5, 3.2), dpi=100)
        for label, points, scale in series:
            frequency, value = zip(*points)
            axes.loglog(frequency, [number * scale for number in value], label=label)
        if limit is not None:
            axes.axhline(limit, color="red", linewidth=0.8, linestyle="--", label="limit at 10 kHz")
        axes.set_xlabel("frequency (Hz)")
        axes.set_ylabel(unit)
        axes.set_title(title, fontsize=9)
        axes.grid(True, which="both", alpha=0.3)
        axes.legend(fontsize=8)
        figure.tight_layout()
        figure.savefig(folder / file_name)
        pyplot.close(figure)

    folder.mkdir(parents=True, exist_ok=True)
    draw("gain.png", "Output current gain, tt, 50 nA, 70 pF (extracted blocks)", "gain (A/A)",
         [("high range", curves["gain_high.txt"], 1), ("low range", curves["gain_low.txt"], 1)])
    draw("noise.png", "Input-referred noise, 100 nA, 70 pF (extracted blocks)", "input noise (fA/rtHz)",
         [(corner, spectra[corner], 1e15) for corner in CORNERS], limit=300)


def commit(tree):
    """The commit of the tree whose build folder is read."""
    done = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=tree, capture_output=True, text=True)
    if done.returncode != 0:
        raise DatasheetError(f"git could not name the commit of {tree}")
    dirty = subprocess.run(["git", "status", "--porcelain", "cells", "benches", "signoff"], cwd=tree,
                           capture_output=True, text=True).stdout.strip()
    return done.stdout.strip() + (" with uncommitted changes to cells, benches or signoff" if dirty else "")


def replace_block(text, block, begin=BEGIN, end=END):
    if begin not in text or end not in text:
        raise DatasheetError("README.md has no results markers")
    head, rest = text.split(begin, 1)
    _, tail = rest.split(end, 1)
    return head + begin + "\n" + block + end + tail


def split_rows(rows):
    """The single channel's rows, the pair's and the register's, each under the table's two
    heading lines."""
    heading, body = rows[:2], rows[2:]
    groups = []
    for prefix, words in ((PAIR_PREFIX, "the pair"), (REGISTER_PREFIX, "the register")):
        group = [row for row in body if row.startswith(prefix)]
        if not group:
            raise DatasheetError(f"the sign-off table has no rows of {words}")
        groups.append(heading + group)
    channel = [row for row in body if not row.startswith((PAIR_PREFIX, REGISTER_PREFIX))]
    return [heading + channel] + groups


def single_table(values, rows, where="tt"):
    """One line a row judged at one place only."""
    lines = ["| Figure | Value | Unit |", "|---|---|---|"]
    for row, words, unit in rows:
        if (row, where) not in values:
            raise DatasheetError(f"the sign-off run has no {row} at {where}")
        lines.append(f"| {words} | {values[(row, where)]:.4g} | {unit} |")
    return lines


def printed_table(figures, rows):
    return ["| Figure | Value | Unit |", "|---|---|---|"] + [
        f"| {words} | {figures[name]:.6g} | {unit} |" for name, words, unit in rows]


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--build", type=Path, default=ROOT / "build", help="the build folder of the runs")
    parser.add_argument("--no-plots", action="store_true", help="leave the PNG files as they are")
    args = parser.parse_args()
    run = args.build / "signoff" / "photoamp"
    curves_folder = args.build / "signoff" / "photoamp.sim.curves" / "spec" / "curves" / "tt"
    breakdown_file = args.build / "breakdown" / "noise_breakdown.txt"
    schematic_run = args.build / "schematic"
    try:
        source = commit(args.build.resolve().parent)
        today = datetime.date.today().isoformat()
        final = verdict(read_text(args.build / "signoff-photoamp.log"))
        rows, pair_rows, register_rows = split_rows(results_table(read_text(run / "spec" / "table.md")))
        drawn = {}
        for name in DRAWN:
            log = read_text(args.build / f"signoff-{name}.log")
            drawn[name] = (verdict(log), results_table(read_text(args.build / "signoff" / name / "spec" / "table.md")),
                           drawn_area(log, name))
        spread_command, spread_lines = yield_table(read_text(YIELD_RECORD))
        total, gain, breakdown = noise_breakdown(read_text(breakdown_file))
        curves = {name: read_curve(curves_folder / name) for name in ("gain_high.txt", "gain_low.txt")}
        spectra = {corner: read_curve(run / "spec" / "noise_spectrum" / corner / "noise_spectrum.txt")
                   for corner in CORNERS}
        powerup = {corner: printed_figures(read_text(args.build / "signoff" / "photoamp.sim.powerup" / "spec" / "powerup"
                                                    / corner / "run.log"), ("settle_us", "final_ua"))
                   for corner in CORNERS}
        comparison = extraction_rows(run_values(schematic_run, "schematic"), run_values(run, "extracted"))
        values = run_values(run, "extracted")
        trim_folder = run / "spec" / "trim" / "tt"
        chosen = printed_figures(read_text(trim_folder / "command.log"), ("code",))["code"]
        trim_lines = trim_table(read_text(run / "spec" / "model" / "tt" / "model_search.log"), int(chosen))
        measured = search_codes(read_text(trim_folder / "trim.log"))
        range_lines = figure_table(values, RANGE_ROWS)
        model_against, model_parameters = model_tables(model_figures(run / "spec" / "model"))
        doppler_command, doppler = doppler_record(read_text(args.build / "records" / "doppler.txt"))
        pair_lines = pair_table(values, PAIR_ROWS)
        match_low, match_high, match_count = sample_span(values, "pair_match_mismatch")
        sleep_lines = sleep_table(run / "spec")
        standing_a = sample_span(values, "pair_standing_mismatch_a")
        standing_b = sample_span(values, "pair_standing_mismatch_b")
        supply = [values[key] for key in values if key[0] == "pair_supply"]
        if not supply:
            raise DatasheetError("the sign-off run has no pair_supply")
        moves_lines = pair_moves(read_text(run / "spec" / "pair_settle" / "tt_lowrange_0" / "command.log"),
                                 [label for label, _ in pair_settle.MOVES])
        register_lines = pair_table(values, REGISTER_ROWS)
        flow_lines = single_table(values, FLOW_ROWS)
        logic_lines = printed_table(printed_figures(read_text(run / "spec" / "logic" / "tt" / "command.log"),
                                                    [name for name, *_ in LOGIC_FIGURES]), LOGIC_FIGURES)
    except DatasheetError as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1

    run_line = (f"From `signoff run signoff/photoamp.toml` at commit {source} on {today}, which ended "
                f"`{final}`. Every block of the channel and of the pair is simulated from its drawn layout, "
                "extracted by Magic with wiring capacitance, so every row is judged on the extraction. Worst "
                "is the value with the least margin over the row's corners, conditions and samples.\n")
    drawn_lines = []
    for name in DRAWN:
        final_line, table, _ = drawn[name]
        drawn_lines += [f"From `signoff run signoff/{name}.toml` at commit {source} on {today}, which ended "
                        f"`{final_line}`: DRC (KLayout and Magic), LVS and extraction of {DRAWN_WORDS[name]}.", "",
                        *table, ""]
    block = run_line + "\n" + "\n".join(rows) + "\n\n" + "\n".join(drawn_lines)
    pair_block = (f"From the pair's rows of `signoff run signoff/photoamp.toml` at commit {source} on {today} "
                  "(the run above). Every block of the pair is extracted: the reference, both cores, both "
                  "mirrors, select, park, the replica, both filters and both sleep cells. The wiring between the "
                  "blocks is an estimate in `cells/pair.spice`, since the pair as a whole is not drawn.\n\n"
                  + "\n".join(pair_rows) + "\n")
    register_block = (f"From the register's rows of `signoff run signoff/photoamp.toml` at commit {source} on "
                      f"{today} (the run above). The flow's rows are judged once, at its own slow and fast "
                      "Liberty corners, and the pair that the register routes runs at every analog corner with "
                      "every block extracted."
                      "\n\n" + "\n".join(register_rows) + "\n")
    readme = ROOT / "README.md"
    text = replace_block(readme.read_text(), block)
    text = replace_block(text, pair_block, PAIR_BEGIN, PAIR_END)
    readme.write_text(replace_block(text, register_block, REGISTER_BEGIN, REGISTER_END))

    lines = [
        "# hoop-photoamp datasheet",
        "",
        "This page is written by `tools/datasheet.py`; edit the generator, not the page.",
        "",
        "hoop-photoamp turns a photodiode's current into an output current with a trimmed gain of 100 A/A "
        "(33.3 A/A in the low range) for a laser Doppler perfusion probe, on SKY130 with the 1.8 V devices. "
        "Every figure below names the run that made it and says whether it comes from the extracted blocks (the "
        "reference, the core and the mirror, each drawn and extracted by Magic with wiring capacitance), the "
        "schematic or the Verilog-A model.",
        "",
        "## Pins",
        "",
        "| Pin | Kind | Function |",
        "|---|---|---|",
        *[f"| {pin} | {kind} | {words} |" for pin, kind, words in PINS],
        "",
        "## Operating conditions",
        "",
        "| Condition | Range |",
        "|---|---|",
        *[f"| {name} | {value} |" for name, value in CONDITIONS],
        "",
        "## Figures against the specification",
        "",
        run_line,
        *rows,
        "",
        *drawn_lines,
        "## Standing current over mismatch",
        "",
        "The standing current at each mismatch sample's own trimmed code, at the two corners that bound it: "
        "ss_cold in the low range with the output at 0.5 V, where it reads lowest, and ff_hot in the high range "
        "at 0.1 V, where it reads highest. The margin is the distance from the mean to the limit in sample "
        f"sigmas. {spread_command}",
        "",
        *spread_lines,
        "",
        "## Frequency response and noise",
        "",
        f"Gain from `signoff sim signoff/photoamp.toml curves --corner tt` at commit {source} on {today}, "
        "with the extracted blocks, code 16, 50 nA.",
        "",
        "![gain](plots/gain.png)",
        "",
        f"Input noise from the noise_spectrum bench of `signoff run signoff/photoamp.toml` at commit {source}, "
        "with the extracted blocks, code 16, 100 nA, high range, diode shot noise excluded: `.noise` from 10 Hz "
        "to 1 MHz at 20 points a decade. The band figure is the input noise integrated over the Doppler band, "
        "20 Hz to 40 kHz, from a second sweep in 10 Hz steps; its row holds it to 300 fA/rtHz over the band "
        "(59.98 pA).",
        "",
        "![noise](plots/noise.png)",
        "",
        *figure_table(values, NOISE_POINTS),
        "",
        "## DC linearity",
        "",
        f"From the linearity bench of `signoff run signoff/photoamp.toml` at commit {source}, with the extracted "
        "core: the whole channel at DC with the 70 pF photodiode, output at 0.3 V, code 16, swept from 0 to "
        "100 nA in 1 nA steps in the high range and 0 to 300 nA in 3 nA steps in the low range. The deviation "
        "is the largest distance of the output from its least-squares line, in % of the fitted span (the slope "
        "times 100 nA or 300 nA).",
        "",
        *figure_table(values, LINEARITY_POINTS),
        "",
        "## Noise at 10 kHz by block",
        "",
        f"Input-referred, at tt, 100 nA, high range, 70 pF, from `signoff sim signoff/photoamp.toml curves "
        f"--corner tt --schematic` at commit {source}, on the schematic netlists, because the extracted blocks' "
        f"devices are renumbered and cannot be grouped by name. The total is {total:.1f} fA/rtHz at a gain of "
        f"{gain:.4g} A/A from the diode current to the output current. The groups add in power.",
        "",
        "| Group | fA/rtHz |",
        "|---|---|",
        *[f"| {label} | {value:.1f} |" for label, value in breakdown],
        "",
        "## Trim",
        "",
        f"Output slope for every code between 40 and 60 nA at 1.8 V and 27 C, from the whole table that the model "
        f"bench sweeps at tt in `signoff run signoff/photoamp.toml`, commit {source}, with the extracted blocks. "
        "The trim search does not sweep the table: it halves a bracket of codes with each slope it measures, "
        "since the slope falls as the code rises (the model bench checks that on the whole table at each corner), "
        "and takes the nearer to 100 A/A of the two codes left. In the trim bench's run at tt it measured codes "
        f"{', '.join(str(code) for code in measured)} and chose {int(chosen)}; the gain rows above are measured "
        "at the code that it chose.",
        "",
        *trim_lines,
        "",
        "## Extraction against schematic",
        "",
        f"Schematic figures from `signoff sim signoff/photoamp.toml {' '.join(SCHEMATIC_BENCHES)} --schematic "
        "--samples 0`, with every block a schematic, "
        f"extracted figures from the sign-off run above, both at commit {source}. The budget is a move of the "
        "untrimmed gain under one trim step (0.55 %), at most 3 kHz of bandwidth lost and at most 5 fA/rtHz of "
        "noise added, all on the core. The trimmed gain is not compared, because the trim search reruns on the "
        "extraction. The pair's rows and the standing current and start-up time are printed with no budget.",
        "",
        *extraction_table(comparison),
        "",
        "## Power-up",
        "",
        f"From `signoff sim signoff/photoamp.toml powerup` at commit {source}, with the extracted blocks: the whole "
        "channel from a 10 us supply ramp at 50 nA and code 16. The settling time runs from the start of the ramp "
        "to the last moment the output is more than 1 % away from its final level (the average over the last "
        "50 us of a 4 ms run). Most of it is the nbias filter, whose time constant is 235 us.",
        "",
        "| Corner | Final output (uA) | Settled within 1 % after (us) |",
        "|---|---|---|",
        *[f"| {corner} | {powerup[corner]['final_ua']:.3f} | {powerup[corner]['settle_us']:.0f} |" for corner in CORNERS],
        "",
        "## Range change",
        "",
        f"From the range_change bench of `signoff run signoff/photoamp.toml` at commit {source}, with the "
        "extracted blocks: the whole channel at 50 nA and code 16, 70 pF, lo stepped up and back down through "
        "10 kOhm with 5 ns edges. The switch gates ramp over 15 to 40 us, so the switch's channel charge reaches "
        "pd as a few nA. The spike is the excursion beyond the band between the settled levels.",
        "",
        *range_lines,
        "",
        "## Channel pair",
        "",
        "The pair is the second product built from the same blocks: one reference, two channels (each a core "
        "and a mirror with an nbias filter of its own), a park node and a select block that puts each of four "
        "photodiodes on channel A, on channel B or on the park node through lvt PMOS switches. Its block diagram "
        "is in the README. The switch gates, ranges, trim codes and sleep pins are pins of the pair, set by the diode-select "
        "register below; the pair's own benches drive them from sources.",
        "",
        "| Pin | Kind | Function |",
        "|---|---|---|",
        *[f"| {pin} | {kind} | {words} |" for pin, kind, words in PAIR_PINS],
        "",
        f"Figures from the pair's benches in `signoff run signoff/photoamp.toml` at commit {source}, with "
        "every block of the pair extracted. A takes d0 and B takes d1, 70 pF each, unless a row "
        "says otherwise. A cell with two figures spans the row's conditions at that corner.",
        "",
        *pair_lines,
        "",
        f"Over the {match_count} fixed-seed mismatch samples at tt, each channel trimmed on its own, the two "
        f"gains lie {match_low:.3g} to {match_high:.3g} % apart. The pair draws {min(supply):.1f} to "
        f"{max(supply):.1f} uA at tt with both channels at full scale in either range (outputs included), "
        "against 150 uA.",
        "",
        "Each move of the select bench changes the switch gates with 2 ns edges from 1 kOhm, as the register's "
        f"flip-flops would, with the diodes lit at {', '.join(f'{light * 1e9:.0f}' for light in pair_settle.LIGHT)} "
        "nA (d0 to d3) in the high range. Below are "
        "the eight moves at tt in the high range, from the same run; the rows above hold every corner and both "
        "ranges. A moved channel's peak is its largest distance from its new level, right after the move, "
        "while the step between the park node and the channel's input charges 70 pF through the stage's input.",
        "",
        *moves_lines,
        "",
        "## Sleep",
        "",
        "A channel sleeps while its sleep pin is high, which the register sets from the channel's en bit. Its "
        "sleep cell then cuts the core's nbias from the filter and pulls it low, holds x low and lets the "
        "follower's output go, and holds the input at the park level with M1's gate at vdd. The reference, the "
        "replica, both filters and park stay on. At wake a bypass across the filter's 4 MOhm is held on by a "
        "timer while the replica refills the filter, which the load and sink gates have pulled down.",
        "",
        f"Figures from the pair_wake and pair_sleep benches in `signoff run signoff/photoamp.toml` at commit "
        f"{source}, with every block of the pair extracted. A "
        "wake is timed from the edge that wakes the channel and selects a 50 nA diode until the output stays "
        "within 1 % of the awake operating point; the worst of the two channels is given where both wake. A "
        "sleeping channel's own current is taken on a supply branch of its own, with both channels asleep and "
        "the outputs at 0.1 V.",
        "",
        *sleep_lines,
        "",
        f"Over the {standing_a[2]} fixed-seed mismatch samples at ss_cold (low range, output at 0.5 V, the "
        f"neighbour asleep, code 16), A's standing current reads {standing_a[0]:.3g} to {standing_a[1]:.3g} uA "
        f"and B's {standing_b[0]:.3g} to {standing_b[1]:.3g} uA, against 2.5 to 10 uA.",
        "",
        "## Diode-select register",
        "",
        "`rtl/select_reg.sv` holds the pair's 18-bit word, shifted in on sclk while cs_n is low and applied on "
        "the rising edge of cs_n, with the switch gates held in flip-flops that load the decoded word on that "
        "edge. The word, its reset value and the interface timing are in the README.",
        "",
        f"Testbench and synthesis, from the logic bench of `signoff run signoff/photoamp.toml` at commit {source} "
        "(Icarus on the RTL, then Yosys with `read_slang` mapping to sky130_fd_sc_hd):",
        "",
        *logic_lines,
        "",
        "Routed block, from the flow bench of the same run: the OpenROAD flow scripts on sky130hd with sclk at "
        "10 MHz and a 5 % derate, then one OpenSTA session for each Liberty corner on the final database and "
        "its extracted parasitics.",
        "",
        *flow_lines,
        "",
        "![register layout](plots/register_layout.png)",
        "",
        "The pair with its register, from the pair_register bench of the same run: the register runs under "
        "d_cosim (Icarus) and drives the pair's pins through 1 kOhm, with the reference, both cores and "
        "both mirrors and every block of the pair extracted. After a supply ramp and reset, a word written at 40 us puts the lit diode d2 (50 nA "
        "with a 10 nA, 10 kHz signal) on A and the dark d3 on B, a second word at 2.21 ms swaps them, and a "
        "third at 2.51 ms puts d2 back on A and B to sleep. Each gain and standing current is read over the "
        "signal periods before the next write or the end, and the sleeping output as its largest size over "
        "the last 20 us. d0 and d1 carry 100 nA each, so a wrong route would show at an output. The run fails "
        "unless every gate, range, trim and sleep output showed each word applied and sdo read each word back. "
        "The rows marked gate level come from the pair_register_gates bench, the same run with the flow's "
        "gate-level netlist (Icarus, unit delays) in place of the RTL.",
        "",
        *register_lines,
        "",
        "## Layout",
        "",
        "The drawn blocks, rendered from `build/gds/NAME.gds` by `tools/plot_layout.py`, with the areas that "
        "their sign-off runs above printed.",
        "",
        *[line for name in DRAWN for line in (
            f"The {DRAWN_NAMES[name]}, {drawn[name][2]:.0f} um2:", "", f"![{name} layout](plots/{name}_layout.png)", "")],
        "",
        "## Behavioural model",
        "",
        "`model/photoamp.va` is one Verilog-A module compiled by OpenVAF (`make model`). Its input node sits vsg "
        "below vdd through an input resistance rin that steps down to rin_hf above fin. The output current is "
        "`i0 + gain * H(s) * iin`, where H is the core's second-order section times the mirror's, and an "
        "input-referred noise current with a white part and a 1/f corner sits in parallel with the photodiode.",
        "",
        f"The model bench (`benches/model.py`, in `signoff run signoff/photoamp.toml` at commit {source}) fits "
        "every parameter at each corner from two block runs at the code that the trim search picks there. The "
        "core run has the reference and the core, all extracted, with the core's copy output icopy held by a "
        "bench copy of the mirror's diode side and its current read at that port, and gives the input impedance, "
        "the core's gain and section, and its noise; the bench copy's own noise is taken out, since it stands for "
        "the mirror. The mirror run has the reference and the extracted mirror, fed at pgm by a current source at "
        "the core's dark and lit copy currents, and gives the mirror's ratio, its section, its noise and i0. The "
        "fitted card is "
        "then simulated and compared with the whole channel on transistors at the same corner and code, at 50 nA "
        "and 70 pF.",
        "",
        *model_parameters,
        "",
        "Model against transistors (the transistors are the whole channel with the extracted blocks):",
        "",
        *model_against,
        "",
        "## Doppler record",
        "",
        "The model carries the record that is too long for the transistors. The photodiode bench (70 pF, shot "
        "noise off, output at 0.3 V) is driven by 50 nA DC plus 5 nA rms of a random-phase multisine, flat from "
        "20 Hz to 40 kHz (seed 1, 50 ms at 1 MHz, as a PWL source), through the model fitted at each corner by "
        f"the sign-off run above. The command was `{doppler_command}` (`make doppler`). The output's AC part is "
        "referred to the input by the model's gain at 10 kHz, and its first moment, M1 = integral of f P(f) df "
        "over 20 Hz to 40 kHz divided by the DC photocurrent squared, is compared with the input's. M1 is the "
        "perfusion estimate of laser Doppler flowmetry, so the ratio is what the channel's own roll-off takes "
        "from it. The noise figures are the same moments of the model's input-referred noise from `.noise`. "
        "All figures on this table come from the model.",
        "",
        *doppler_table(doppler),
        "",
    ]
    (ROOT / "doc" / "datasheet.md").write_text("\n".join(lines))
    if not args.no_plots:
        plot(curves, spectra, ROOT / "doc" / "plots")
    return 0


if __name__ == "__main__":
    sys.exit(main())
