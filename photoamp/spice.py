"""ngspice runs and printed figures, shared by the channel's command benches."""

import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

NGSPICE_TIMEOUT = 1800

_NUMBER = re.compile(r"[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?")
_ERROR_LINE = re.compile(r"^\s*(error|fatal)\b|simulation\(s\) aborted|timestep too small", re.IGNORECASE)


class SpiceError(Exception):
    """A reading, a table or a run that a procedure cannot use."""


class SimulationError(SpiceError):
    """ngspice failed or reported an error."""


# channel deck

def netlist_text(root, header, cells, title="photoamp gain trim"):
    """The single channel with its fixture and a forcing source on pd."""
    forcing = ["iforce vdd pd dc 50n ac 1"]
    return _bench_netlist(root, header, cells, title, "photoamp", "channel.spice", "vdd", forcing)


PAIR_FORCING = ("iforce_a vdd force_a dc 50n ac 1", "vforce_a force_a d0 dc 0", "fforce_b vdd d1 vforce_a 1")


def pair_netlist_text(root, header, cells, title="photoamp pair gain trim", forcing=PAIR_FORCING, ramp=True):
    """The channel pair with its fixture, A on d0 and B on d1. The forcing source drives d0,
    and a copy of its current, read at vforce_a, drives d1. With no forcing lines the
    diodes keep their own sources; without the ramp a transient starts from the operating
    point at full supply."""
    return _bench_netlist(root, header, cells, title, "pair", "pair_fixture.spice", "supply", list(forcing), ramp)


def register_netlist_text(root, header, cells, title="photoamp pair with its select register"):
    """The channel pair with its diode-select register under d_cosim, from a supply ramp."""
    return _bench_netlist(root, header, cells, title, "pair", "pair_register_fixture.spice", "supply", [])


def _bench_netlist(root, header, cells, title, top, fixture, supply, forcing, ramp=True):
    root = Path(root).resolve()
    cells = Path(cells).resolve()
    includes = [Path(header).resolve(), cells]
    # A netlist that already holds the top level (an extracted one, say) keeps its own.
    if not _defines_subckt(cells, top):
        includes.append(root / "cells" / f"{top}.spice")
    includes += [root / "benches" / "photodiode.spice", root / "benches" / fixture]
    lines = [title]
    lines += [f'.include "{path}"' for path in includes]
    if ramp:
        lines += ["", "* The supply ramps in a transient and holds its DC value in operating points.",
                  f"vsupply {supply} 0 dc {{vdd}} pwl(0 0 10u {{vdd}})"]
    else:
        lines += ["", f"vsupply {supply} 0 dc {{vdd}}"]
    if forcing:
        lines += [
            "",
            "* forcing",
            "* The diodes' own DC and AC sources are zeroed so that the forcing sources alone carry",
            "* the input. ngspice counts a holding source's current positive into its + node, which",
            "* is the current the channel sources.",
            ".param " + " ".join(f"{name}=0" for name in _diode_params(top)),
            *forcing,
        ]
    return "\n".join(lines) + "\n"


def _diode_params(top):
    if top == "pair":
        return [f"{kind}{index}" for index in range(4) for kind in ("iph", "iac")]
    return ["iph", "iac"]


def _defines_subckt(path, name):
    pattern = re.compile(rf"^\s*\.subckt\s+{re.escape(name)}\s", re.IGNORECASE)
    with open(path, errors="replace") as netlist:
        return any(pattern.match(line) for line in netlist)


def deck_text(netlist, control):
    # Twelve digits keep printed points comparable between runs to well under 1e-6.
    body = ["", ".control", "set numdgt=12", *control, ".endc", ".end"]
    return netlist + "\n".join(body) + "\n"


# conditions

def condition_control(vdd, temp, code, lowrange=0):
    """Supply, trim code and range, then the temperature. code is one code for the single
    channel, or a mapping of code parameters (code_a, code_b) to codes; a code may also be
    a control variable such as $trim_chosen."""
    codes = code if isinstance(code, dict) else {"code": code}
    lines = [f"alterparam vdd={vdd:g}"]
    lines += [f"alterparam {name}={_code_text(value)}" for name, value in codes.items()]
    # reset restores the deck's .temp, so the temperature is set again after every reset.
    lines += [f"alterparam lowrange={int(lowrange)}", "reset", f"option temp={temp:g}"]
    return lines


def _code_text(value):
    if isinstance(value, str):
        if not value.startswith("$"):
            raise SpiceError(f"a code is a number or a control variable, not {value!r}")
        return value
    if value != int(value):
        raise SpiceError(f"a code is a whole number, not {value!r}")
    return str(int(value))


def card_control(model, names):
    """Print every parameter of a model card back from the run as card_NAME, since a misspelled
    parameter on a .model card only warns and runs with its default."""
    lines = []
    for name in names:
        lines += [f"let card_{name} = @{model}[{name}]", f"print card_{name}"]
    return lines


# running ngspice

def run_ngspice(deck, folder, timeout=NGSPICE_TIMEOUT):
    folder = Path(folder)
    deck = Path(deck)
    log = folder / (deck.stem + ".log")
    messages = folder / (deck.stem + ".err")
    # Standard error keeps its own pipe: merged into standard output, ngspice's unbuffered notes
    # land in the middle of printed values.
    try:
        result = subprocess.run(
            ["ngspice", "-b", str(deck)],
            cwd=folder,
            stdin=subprocess.DEVNULL,
            capture_output=True,
            text=True,
            errors="replace",
            timeout=timeout,
        )
    except FileNotFoundError as error:
        raise SimulationError(f"ngspice could not be started: {error}") from error
    except subprocess.TimeoutExpired as error:
        raise SimulationError(f"ngspice ran past {timeout} s on {deck}") from error
    log.write_text(result.stdout)
    messages.write_text(result.stderr)
    if result.returncode != 0:
        raise SimulationError(f"ngspice exited with {result.returncode} on {deck}; see {messages}")
    for line in (result.stderr + "\n" + result.stdout).splitlines():
        if _ERROR_LINE.search(line):
            raise SimulationError(f"ngspice reported an error on {deck}: {line.strip()} (see {messages})")
    return result.stdout


# reading the output

def number(text, name="value"):
    if not isinstance(text, str) or not _NUMBER.fullmatch(text.strip()):
        raise SpiceError(f"{name} is not a number: {text!r}")
    value = float(text)
    if not math.isfinite(value):
        raise SpiceError(f"{name} is out of range: {text!r}")
    return value


def read_figures(text, names):
    found = {name: [] for name in names}
    for line in text.splitlines():
        name, sep, value = line.partition("=")
        name = name.strip()
        if sep and name in found:
            found[name].append(value.strip())
    figures = {}
    for name, values in found.items():
        if len(values) != 1:
            raise SpiceError(f"{name} printed {len(values)} times; one value is needed")
        figures[name] = number(values[0], name)
    return figures


def read_wrdata(path, vectors, name=None):
    """The scale and each vector from a wrdata file of the given number of vectors.

    wrdata writes the scale in front of every vector, so each line holds 2 * vectors numbers,
    and every other column must repeat the first.
    """
    path = Path(path)
    name = name or path.name
    try:
        text = path.read_text()
    except OSError as error:
        raise SpiceError(f"{name} cannot be read: {error}") from error
    rows = []
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip():
            continue
        fields = line.split()
        if len(fields) != 2 * vectors:
            raise SpiceError(f"{name} line {number} has {len(fields)} columns; {2 * vectors} are needed")
        try:
            row = [float(field) for field in fields]
        except ValueError as error:
            raise SpiceError(f"{name} line {number} is not numeric: {line.strip()!r}") from error
        if not all(math.isfinite(field) for field in row):
            raise SpiceError(f"{name} line {number} is out of range: {line.strip()!r}")
        if any(row[column] != row[0] for column in range(2, 2 * vectors, 2)):
            raise SpiceError(f"{name} line {number} pairs two scale values")
        rows.append(row)
    if len(rows) < 2:
        raise SpiceError(f"{name} holds {len(rows)} points; at least two are needed")
    table = np.array(rows)
    scale = table[:, 0]
    if np.any(np.diff(scale) < 0):
        raise SpiceError(f"{name} has a scale that runs backwards")
    return scale, [table[:, 2 * index + 1] for index in range(vectors)]


# command benches

def bench_main(name, required, run):
    """Run a command bench: exit 1 when its environment is short or a run or reading fails."""
    missing = [key for key in required if not os.environ.get(key)]
    if missing:
        print(f"{name}: {', '.join(missing)} not set", file=sys.stderr)
        return 1
    try:
        return run(os.environ)
    except SpiceError as error:
        print(f"{name}: {error}", file=sys.stderr)
    return 1
