"""Readings of the register's logic testbench, its synthesis and its flow."""

import json
import re
import subprocess
from pathlib import Path

from photoamp.spice import SpiceError

LIBRARY_PREFIX = "sky130_fd_sc_hd__"

# Yosys's fine-grained cells, after synth and before mapping to the library
_FLOP = re.compile(r"^\$_(FF|DFF|DFFE|SDFF|SDFFE|SDFFCE|DFFSR|DFFSRE|ALDFF|ALDFFE)_([A-Z0-9]+_)?$")
_LATCH = re.compile(r"^\$_(DLATCH|DLATCHSR|SR)_[A-Z0-9]+_$")
_GATE = re.compile(r"^\$_[A-Z0-9_]+_$")

_COUNT = re.compile(r"^\s*(checks|failures)\s*=\s*(\S+)\s*$")
_SLACK = re.compile(r"^worst slack (max|min) (\S+)\s*$")
_AREA = re.compile(r"^Design area (\S+) um\^2 (\S+)% utilization\.\s*$")
_PRINTED = re.compile(r"^([A-Z_]+): (.*)$")


class LogicError(SpiceError):
    """A logic run or report that cannot be read."""


def run_tool(arguments, folder, name, timeout, env=None):
    """Run a tool in folder, keep its output in NAME.log, and return its standard output;
    raises when it cannot start, runs past timeout seconds or exits non-zero."""
    try:
        done = subprocess.run(arguments, cwd=folder, stdin=subprocess.DEVNULL, capture_output=True,
                              text=True, errors="replace", timeout=timeout, env=env)
    except FileNotFoundError as error:
        raise LogicError(f"{arguments[0]} could not be started: {error}") from error
    except subprocess.TimeoutExpired as error:
        raise LogicError(f"{name} ran past {timeout} s") from error
    (Path(folder) / f"{name}.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise LogicError(f"{name} exited with {done.returncode}; see {name}.log")
    return done.stdout


def _integer(text, name):
    if not re.fullmatch(r"\d+", text):
        raise LogicError(f"{name} is not a count: {text!r}")
    return int(text)


def _finite(text, name):
    try:
        value = float(text)
    except ValueError as error:
        raise LogicError(f"{name} is not a number: {text!r}") from error
    if value != value or value in (float("inf"), float("-inf")):
        raise LogicError(f"{name} is out of range: {text!r}")
    return value


def read_testbench(text):
    """(checks, failures) printed once each at the end of the testbench."""
    found = {"checks": [], "failures": []}
    for line in text.splitlines():
        match = _COUNT.match(line)
        if match:
            found[match[1]].append(match[2])
    counts = {}
    for name, values in found.items():
        if len(values) != 1:
            raise LogicError(f"the testbench printed {name} {len(values)} times; once is needed")
        counts[name] = _integer(values[0], name)
    if counts["checks"] == 0:
        raise LogicError("the testbench made no check")
    if counts["failures"] > counts["checks"]:
        raise LogicError(f"{counts['failures']} failures of {counts['checks']} checks")
    return counts["checks"], counts["failures"]


def _cells_by_type(text, name):
    try:
        report = json.loads(text)
        cells = report["design"]["num_cells_by_type"]
    except (ValueError, KeyError, TypeError) as error:
        raise LogicError(f"{name} is not a Yosys statistics report: {error}") from error
    if not isinstance(cells, dict) or not cells:
        raise LogicError(f"{name} lists no cell")
    for kind, count in cells.items():
        if not isinstance(count, int) or count < 0:
            raise LogicError(f"{name}: {kind} has no count")
    return report, cells


def count_storage(text):
    """(flip-flops, latches) of Yosys's generic gate netlist (stat -json after synth)."""
    _, cells = _cells_by_type(text, "generic statistics")
    flops = latches = 0
    for kind, count in cells.items():
        if _FLOP.match(kind):
            flops += count
        elif _LATCH.match(kind):
            latches += count
        elif not _GATE.match(kind):
            raise LogicError(f"generic statistics: {kind} is not one of Yosys's gate cells")
    return flops, latches


def mapped_area(text):
    """Cell area in um2 of the netlist mapped to the library (stat -json -liberty)."""
    report, cells = _cells_by_type(text, "mapped statistics")
    unmapped = sorted(kind for kind in cells if not kind.startswith(LIBRARY_PREFIX))
    if unmapped:
        raise LogicError(f"mapped statistics: {', '.join(unmapped)} not mapped to {LIBRARY_PREFIX}*")
    area = report["design"].get("area")
    if not isinstance(area, (int, float)) or area <= 0:
        raise LogicError("mapped statistics carry no area")
    return float(area)


def read_slack(text):
    """(setup, hold) worst slack in ns from one OpenSTA session's report_worst_slack."""
    found = {"max": [], "min": []}
    for line in text.splitlines():
        match = _SLACK.match(line.strip())
        if match:
            found[match[1]].append(match[2])
    slacks = {}
    for kind, values in found.items():
        if len(values) != 1:
            raise LogicError(f"worst slack {kind} printed {len(values)} times; once is needed")
        slacks[kind] = _finite(values[0], f"worst slack {kind}")
    return slacks["max"], slacks["min"]


def read_design_area(text):
    """Standard-cell area in um2 from report_design_area, printed once."""
    values = [match[1] for match in map(_AREA.match, (line.strip() for line in text.splitlines())) if match]
    if len(values) != 1:
        raise LogicError(f"the design area was printed {len(values)} times; once is needed")
    area = _finite(values[0], "design area")
    if area <= 0:
        raise LogicError(f"design area {area} um2")
    return area


def read_route(text):
    """(DRC errors, nets with antenna violations) after detailed routing (5_2_route.json)."""
    try:
        report = json.loads(text)
    except ValueError as error:
        raise LogicError(f"the route report is not JSON: {error}") from error
    figures = []
    for key in ("detailedroute__route__drc_errors", "detailedroute__antenna__violating__nets"):
        value = report.get(key) if isinstance(report, dict) else None
        if not isinstance(value, int) or isinstance(value, bool) or value < 0:
            raise LogicError(f"the route report has no count {key}")
        figures.append(value)
    return tuple(figures)


def read_printed(text, names):
    """Values of the flow's make print-NAME lines."""
    found = {}
    for line in text.splitlines():
        match = _PRINTED.match(line.strip())
        if match and match[1] in names:
            if match[1] in found:
                raise LogicError(f"{match[1]} printed twice")
            found[match[1]] = match[2].strip()
    missing = [name for name in names if not found.get(name)]
    if missing:
        raise LogicError(f"the flow printed no {', '.join(missing)}")
    return found
