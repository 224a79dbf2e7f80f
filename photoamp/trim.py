"""Gain-trim search for the photoamp channel."""

import math
import re
from pathlib import Path

from photoamp.spice import SpiceError, condition_control, deck_text, number, run_ngspice

CODES = tuple(range(32))
NOMINAL_CODE = 16
TARGET_GAIN = 100.0
SEARCH_VDD = 1.8
SEARCH_TEMP = 27.0

IREF_DESIGN = 2.2e-6
IM1_DESIGN = 44e-6
BIAS_WINDOW = (0.5, 1.5)

POINT_NAMES = ("trim_code", "trim_force", "trim_iout")
_POINT_LINE = re.compile(r"^\s*(trim_code|trim_force|trim_iout)\s*=(.*)$")


class TrimError(SpiceError):
    """A search or a bias reading that the trim cannot use."""


# control lines

def sweep_control(code):
    lines = ["dc iforce 40n 60n 20n", f"let trim_code = {int(code)}"]
    for index in (0, 1):
        lines += [
            f'let trim_force = "i-sweep"[{index}]',
            f"let trim_iout = i(vhold)[{index}]",
            "print trim_code trim_force trim_iout",
        ]
    return lines


def search_control(codes=CODES, vdd=SEARCH_VDD, temp=SEARCH_TEMP):
    lines = []
    for code in codes:
        lines += condition_control(vdd, temp, code)
        lines += sweep_control(code)
    return lines


def bias_control(prefix):
    return [
        "op",
        f"let {prefix}_iref = (v(vdd) - v(xdut.xbias.sref)) / 34k",
        f"let {prefix}_im1 = v(xdut.xcore.nsl) / 8k",
        f"print {prefix}_iref {prefix}_im1",
    ]


def gain_control(name, force="50n"):
    return [
        f"alter iforce dc={force}",
        "ac lin 1 10k 10k",
        f"let {name} = mag(i(vhold))",
        f"print {name}",
    ]


def switch_control(name="switch_ohm", force="150n"):
    return [
        f"alter iforce dc={force}",
        "op",
        f"let {name} = (v(pd) - v(xdut.xcore.rf_mid)) / {force}",
        f"print {name}",
    ]


def read_points(text):
    """Forced current and output current for each code, in the order printed."""
    points = {}
    record = None

    def close(record):
        missing = [name for name in POINT_NAMES if name not in record]
        if missing:
            raise TrimError(f"point for code {record.get('trim_code')} lacks {', '.join(missing)}")
        points.setdefault(record["trim_code"], []).append((record["trim_force"], record["trim_iout"]))

    for line in text.splitlines():
        match = _POINT_LINE.match(line)
        if not match:
            continue
        name, value = match.group(1), number(match.group(2).strip(), match.group(1))
        if name == "trim_code":
            if record is not None:
                close(record)
            if value != round(value) or value < 0:
                raise TrimError(f"trim_code is not a code: {value!r}")
            record = {"trim_code": int(round(value))}
        elif record is None:
            raise TrimError(f"{name} printed before any trim_code")
        elif name in record:
            raise TrimError(f"{name} printed twice for code {record['trim_code']}")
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


def slopes_from_text(text, codes=CODES):
    return slopes_from_points(read_points(text), codes)


def points_agree(first, second, rel_tol=1e-6):
    first, second = sorted(first), sorted(second)
    if len(first) != len(second):
        return False
    for (force_a, iout_a), (force_b, iout_b) in zip(first, second):
        if force_a != force_b or not math.isclose(iout_a, iout_b, rel_tol=rel_tol):
            return False
    return True


# search

def run_search(netlist, folder, stem):
    """Run the search of every code on the channel netlist; the points of each code."""
    deck = Path(folder) / f"{stem}.spice"
    deck.write_text(deck_text(netlist, search_control()))
    return read_points(run_ngspice(deck, folder))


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
    low, high = BIAS_WINDOW
    faults = []
    for name, value, design in (("Iref", iref, IREF_DESIGN), ("I(M1)", im1, IM1_DESIGN)):
        if not low * design <= value <= high * design:
            faults.append(
                f"{name} = {value:.3g} A at {condition}, outside {low * design:.3g} to {high * design:.3g} A"
            )
    return faults
