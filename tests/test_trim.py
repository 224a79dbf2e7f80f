import math
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from photoamp import spice, trim  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"


def case(name):
    return (CASES / name).read_text()


def drop_lines(text, code, names=trim.POINT_NAMES, count=None):
    """The text without the named lines of the given code's points."""
    kept = []
    current = None
    dropped = 0
    for line in text.splitlines():
        name, _, value = line.partition(" = ")
        if name == "trim_code":
            current = round(float(value))
        if current == code and name in names and (count is None or dropped < count):
            dropped += 1
            continue
        kept.append(line)
    return "\n".join(kept) + "\n"


# synthetic search

def test_synthetic_table_picks_nearest_code():
    slopes = trim.slopes_from_text(case("search_synthetic.log"))
    assert sorted(slopes) == list(trim.CODES)
    assert slopes[0] == pytest.approx(110.0)
    assert slopes[17] == pytest.approx(110 * (1 - 0.0055 * 17))
    assert trim.pick_code(slopes) == 17


def test_reversed_points_give_same_slopes():
    forward = trim.slopes_from_text(case("search_synthetic.log"))
    reverse = trim.slopes_from_text(case("search_reversed.log"))
    assert reverse == pytest.approx(forward)
    assert trim.pick_code(reverse) == 17


@pytest.mark.parametrize(
    "slopes, code",
    [
        ({5: 100.4, 6: 99.7}, 6),
        ({6: 99.7, 5: 100.4}, 6),
        ({5: 100.2, 6: 99.7}, 5),
        ({6: 99.7, 5: 100.2}, 5),
    ],
)
def test_nearer_slope_wins_in_either_order(slopes, code):
    assert trim.pick_code(slopes) == code


@pytest.mark.parametrize("slopes", [{5: 100.5, 6: 99.5}, {6: 99.5, 5: 100.5}])
def test_tie_goes_to_lower_code(slopes):
    assert trim.pick_code(slopes) == 5


# refusals

@pytest.mark.parametrize("reading", ["7.4O0000000000e-06", "", "nan", "7.4e-06,1.0e-09", "-inf", "7_4e-07"])
def test_garbled_reading_raises(reading):
    text = case("search_synthetic.log").replace(
        "trim_iout = 7.400000000000e-06", f"trim_iout = {reading}", 1
    )
    with pytest.raises(spice.SpiceError):
        trim.slopes_from_text(text)


def test_missing_code_raises():
    text = drop_lines(case("search_synthetic.log"), 23)
    with pytest.raises(trim.TrimError, match="missing"):
        trim.slopes_from_text(text)


def test_repeated_code_raises():
    text = case("search_synthetic.log")
    with pytest.raises(trim.TrimError, match="points"):
        trim.slopes_from_text(text + text)


@pytest.mark.parametrize("names, count", [(trim.POINT_NAMES, 3), (("trim_iout",), 1), (("trim_force",), 1)])
def test_missing_point_raises(names, count):
    text = drop_lines(case("search_synthetic.log"), 9, names, count)
    with pytest.raises(trim.TrimError):
        trim.slopes_from_text(text)


def test_equal_forced_currents_raise():
    text = case("search_synthetic.log").replace(
        "trim_force = 6.000000000000e-08", "trim_force = 4.000000000000e-08", 1
    )
    with pytest.raises(trim.TrimError, match="forced twice"):
        trim.slopes_from_text(text)


def test_bias_window():
    assert trim.bias_faults(2.2e-6, 44e-6, "tt") == []
    assert len(trim.bias_faults(3.5e-6, 44e-6, "tt")) == 1
    assert len(trim.bias_faults(44e-6, 2.2e-6, "tt")) == 2
    assert len(trim.bias_faults(0.9e-6, 67e-6, "tt")) == 2


def test_missing_figure_raises():
    with pytest.raises(spice.SpiceError, match="gain_lo"):
        spice.read_figures("gain_hi = 1.0e+02\n", ["gain_hi", "gain_lo"])


# deck

def write_cells(folder, *names):
    path = folder / "cells.spice"
    path.write_text("".join(f".subckt {name} a b\nr1 a b 1k\n.ends {name}\n" for name in names))
    return path


def test_pins_decode_every_code(tmp_path):
    netlist = spice.netlist_text(ROOT, tmp_path / "header.spice", write_cells(tmp_path, "bias"))
    assert f'.include "{ROOT / "benches" / "channel.spice"}"' in netlist
    assert ".include pins.spice" in (ROOT / "benches" / "channel.spice").read_text()
    expressions = {}
    for line in (ROOT / "benches" / "pins.spice").read_text().splitlines():
        if line.startswith("vtrim"):
            name, _, _, expression = line.split(None, 3)
            expressions[int(name[len("vtrim"):])] = expression.strip("{}")
    assert sorted(expressions) == [0, 1, 2, 3, 4]
    for code in trim.CODES:
        for bit, expression in expressions.items():
            level = eval(expression, {"floor": math.floor, "code": code, "vdd": 1.8})
            assert level == pytest.approx(1.8 * ((code >> bit) & 1))


@pytest.mark.parametrize("names, included", [(("bias", "core"), True), (("bias", "photoamp"), False)])
def test_top_level_included_once(tmp_path, names, included):
    netlist = spice.netlist_text(ROOT, tmp_path / "header.spice", write_cells(tmp_path, *names))
    assert ('cells/photoamp.spice"' in netlist) == included
    assert 'benches/photodiode.spice"' in netlist


def test_temperature_follows_every_reset():
    lines = trim.search_control()
    resets = [index for index, line in enumerate(lines) if line == "reset"]
    assert len(resets) == len(trim.CODES)
    assert all(lines[index + 1] == "option temp=27" for index in resets)


# captured ngspice output
# The two logs are trim runs at tt on an earlier cut of the circuit, which picked code 13.

def test_captured_search():
    slopes = trim.slopes_from_text(case("search_tt.log"))
    assert all(80 < slopes[code] < 125 for code in trim.CODES)
    assert all(slopes[code + 1] < slopes[code] for code in trim.CODES[:-1])
    assert trim.pick_code(slopes) == 13


def test_captured_measurement():
    text = case("measure_tt.log")
    search = trim.read_points(case("search_tt.log"))
    repeat = trim.read_points(text)
    assert list(repeat) == [trim.NOMINAL_CODE]
    assert trim.points_agree(search[trim.NOMINAL_CODE], repeat[trim.NOMINAL_CODE])
    shifted = [(force, iout * (1 + 1e-5)) for force, iout in repeat[trim.NOMINAL_CODE]]
    assert not trim.points_agree(search[trim.NOMINAL_CODE], shifted)
    figures = spice.read_figures(text, ["gain_hi", "gain_lo", "gain_untrimmed", "switch_ohm"])
    assert figures["gain_hi"] == pytest.approx(100, rel=0.02)
    assert figures["gain_lo"] == pytest.approx(100 / 3, rel=0.03)
