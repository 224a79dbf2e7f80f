import itertools
import math
import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import trim as trim_bench  # noqa: E402
from photoamp import spice, trim  # noqa: E402
from spice import case_text, run_text  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"


def case(name):
    return (CASES / name).read_text()


def drop_lines(text, code, names=trim.point_names(), count=None):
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


# the search on known slopes

def test_search_on_a_known_table():
    # 110 - 0.6 code crosses 100 at 16.7: 100.4 at 16, 99.8 at 17
    assert trim.bracket_code(lambda code: 110 - 0.6 * code) == (17, [15, 23, 19, 17, 16])


def test_search_of_twice_the_slope_ends_elsewhere():
    assert trim.bracket_code(lambda code: 2 * (110 - 0.6 * code))[0] == 31
    assert trim.bracket_code(lambda code: (110 - 0.6 * code) / 2)[0] == 0


@pytest.mark.parametrize("low, high, code", [
    (100.4, 99.7, 6), (100.2, 99.7, 5), (100.5, 99.5, 5),
])
def test_search_takes_the_nearer_of_its_last_two_codes(low, high, code):
    # codes 0 to 5 above the target and 6 to 31 below it
    def slope_of(c):
        return low + (5 - c) if c <= 5 else high - (c - 6)
    assert trim.bracket_code(slope_of)[0] == code


@pytest.mark.parametrize("slope, code, visited", [
    (105.0, 31, [15, 23, 27, 29, 30, 31]),
    (95.0, 0, [15, 7, 3, 1, 0]),
])
def test_search_beyond_the_trim_takes_the_end(slope, code, visited):
    assert trim.bracket_code(lambda c: slope - 1e-3 * c) == (code, visited)


def test_search_on_a_slope_that_is_not_finite_raises():
    with pytest.raises(trim.TrimError, match="not finite"):
        trim.bracket_code(lambda code: math.nan if code == 19 else 110 - 0.6 * code)


def test_falling_table():
    table = {code: 110 - 0.6 * code for code in trim.CODES}
    assert trim.falling(table) is table
    with pytest.raises(trim.TrimError, match="from code 20 to 21"):
        trim.falling({**table, 21: table[20]})
    with pytest.raises(trim.TrimError, match="from code 3 to 4"):
        trim.falling({**table, 4: table[3] + 0.1})
    with pytest.raises(trim.TrimError, match="codes"):
        trim.falling({code: slope for code, slope in table.items() if code != 9})


def test_measured_slopes_refuse_a_code_outside_the_trim():
    text = "".join(f"trim_code = 40\ntrim_force = {force}\ntrim_iout = {force * 100}\n" for force in (4e-8, 6e-8))
    with pytest.raises(trim.TrimError, match="outside"):
        trim.measured_slopes(text)
    with pytest.raises(trim.TrimError, match="no points"):
        trim.measured_slopes("trim_chosen = 1\n")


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


@pytest.mark.parametrize("names, count", [(trim.point_names(), 3), (("trim_iout",), 1), (("trim_force",), 1)])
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


@pytest.mark.parametrize("iref, currents, named", [
    (2.2e-6, {"A": 44e-6, "B": 44e-6}, []),
    (2.2e-6, {"A": 23e-6, "B": 65e-6}, []),
    (2.2e-6, {"A": 44e-6, "B": 67e-6}, ["I(M1) of B"]),
    (2.2e-6, {"A": 21e-6, "B": 44e-6}, ["I(M1) of A"]),
    (2.2e-6, {"A": 67e-6, "B": 21e-6}, ["I(M1) of A", "I(M1) of B"]),
    (3.4e-6, {"A": 44e-6, "B": 44e-6}, ["Iref"]),
])
def test_bias_window_of_each_channel(iref, currents, named):
    faults = trim.bias_faults(iref, currents, "tt")
    assert [fault.split(" = ")[0] for fault in faults] == named


def test_missing_figure_raises():
    with pytest.raises(spice.SpiceError, match="gain_lo"):
        spice.read_figures("gain_hi = 1.0e+02\n", ["gain_hi", "gain_lo"])


# deck

def write_cells(folder, *names):
    path = folder / "cells.spice"
    path.write_text("".join(f".subckt {name} a b\nr1 a b 1k\n.ends {name}\n" for name in names))
    return path


HAIR = (0.0, -1e-9, 1e-9)


def python_expression(expression):
    """A B-source or parameter expression of the pins, as Python."""
    expression = expression.replace("{vdd}", "vdd").strip("{}")
    return re.sub(r"\bv\((\w+)\)", r"node_\1", expression)


def pin_sources(path, prefix):
    """{bit: (code node, expression)} of the trim B-sources named PREFIX<bit>, and the pin
    that each drives through its resistor."""
    lines = [line.split() for line in path.read_text().splitlines() if line and not line.startswith("*")]
    resistors = {words[1]: words[2] for words in lines if words[0].startswith("r")}
    sources, pins = {}, {}
    for words in lines:
        match = re.fullmatch(rf"{prefix}(\d)", words[0])
        if match:
            bit = int(match[1])
            pins[bit] = resistors[words[1]]
            expression = " ".join(words[3:])
            assert expression.startswith("v=")
            nodes = set(re.findall(r"\bv\((\w+)\)", expression))
            assert len(nodes) == 1, words
            sources[bit] = (nodes.pop(), compile(python_expression(expression[2:]), words[0], "eval"))
    assert sorted(sources) == [0, 1, 2, 3, 4], prefix
    return sources, pins


def decode(sources, nodes, vdd=1.8):
    code = 0
    for bit, (node, expression) in sources.items():
        level = eval(expression, {"floor": math.floor, "vdd": vdd, f"node_{node}": nodes[node]})
        assert level in (0, pytest.approx(vdd)), level
        code |= (level > vdd / 2) << bit
    return code


def test_pins_decode_every_code(tmp_path):
    netlist = spice.netlist_text(ROOT, tmp_path / "header.spice", write_cells(tmp_path, "bias"))
    assert f'.include "{ROOT / "benches" / "channel.spice"}"' in netlist
    assert ".include pins.spice" in (ROOT / "benches" / "channel.spice").read_text()
    path = ROOT / "benches" / "pins.spice"
    assert "vcode code 0 {code}" in path.read_text().splitlines()
    sources, pins = pin_sources(path, "btrim")
    assert pins == {bit: f"trim{bit}" for bit in range(5)}
    for code, hair in itertools.product(trim.CODES, HAIR):
        assert decode(sources, {"code": code + hair}) == code


def test_pair_pins_decode_every_code():
    path = ROOT / "benches" / "pair_pins.spice"
    lines = path.read_text().splitlines()
    assert "vcode_a code_a 0 {code_a}" in lines
    stack = next(line.split(None, 3) for line in lines if line.startswith("vcode_b "))
    assert stack[1:3] == ["code_b", "code_a"]
    offset = compile(python_expression(stack[3]), "vcode_b", "eval")
    channel_a, pins_a = pin_sources(path, "btrim_a")
    channel_b, pins_b = pin_sources(path, "btrim_b")
    assert pins_a == {bit: f"trim_a{bit}" for bit in range(5)}
    assert pins_b == {bit: f"trim_b{bit}" for bit in range(5)}
    for code_a, code_b in itertools.product(trim.CODES, trim.CODES):
        for hair in HAIR:
            node_a = code_a + hair
            node_b = node_a + eval(offset, {"code_a": code_a, "code_b": code_b})
            nodes = {"code_a": node_a, "code_b": node_b}
            assert (decode(channel_a, nodes), decode(channel_b, nodes)) == (code_a, code_b)


@pytest.mark.parametrize("names, included", [(("bias", "core"), True), (("bias", "photoamp"), False)])
def test_top_level_included_once(tmp_path, names, included):
    netlist = spice.netlist_text(ROOT, tmp_path / "header.spice", write_cells(tmp_path, *names))
    assert ('cells/photoamp.spice"' in netlist) == included
    assert 'benches/photodiode.spice"' in netlist


def test_table_is_one_sweep_after_one_reset():
    lines = trim.table_control(1.62, -40)
    assert lines.count("reset") == 1
    reset = lines.index("reset")
    assert lines[reset + 1] == "option temp=-40"
    assert "alterparam vdd=1.62" in lines[:reset] and "alterparam code=16" in lines[:reset]
    assert [line for line in lines if line.startswith("dc ")] == ["dc iforce 40n 60n 20n vcode 0 31 1"]
    assert lines.index("dc iforce 40n 60n 20n vcode 0 31 1") == reset + 2
    assert not any("_chosen" in line for line in lines)


@pytest.mark.parametrize("search, sweep, sources", [
    (trim.SINGLE, "  dc iforce 40n 60n 20n", ["  alter vcode dc = $&trim_mid"]),
    (trim.PAIR, "  dc iforce_a 40n 60n 20n",
     ["  alter vcode_a dc = $&trim_a_mid", "  alter vcode_b dc = $&trim_b_offset"]),
])
def test_search_steps_the_forcing_source_at_each_middle_code(search, sweep, sources):
    lines = trim.search_control(1.62, -40, search)
    assert lines.count("reset") == 1
    reset = lines.index("reset")
    assert lines[reset + 1] == "option temp=-40"
    assert "alterparam vdd=1.62" in lines[:reset]
    assert all(f"alterparam {channel.code}=16" in lines[:reset] for channel in search.channels)
    # six steps halve the 33 codes' gaps from -1 to 32 down to one
    assert trim.STEPS == 6
    assert [line for line in lines if line.strip().startswith("dc ")] == [sweep] * trim.STEPS
    assert [line for line in lines if line.strip().startswith("alter ")] == sources * trim.STEPS
    assert all(f'set {channel.points}_chosen = "$&{channel.points}_best"' in lines for channel in search.channels)
    if search is trim.PAIR:
        assert "  let trim_b_offset = trim_b_mid - trim_a_mid" in lines


def test_condition_codes():
    assert spice.condition_control(1.8, 27, {"code_a": 3, "code_b": 29}, 1) == [
        "alterparam vdd=1.8", "alterparam code_a=3", "alterparam code_b=29", "alterparam lowrange=1",
        "reset", "option temp=27"]
    assert "alterparam code=$trim_chosen" in spice.condition_control(1.8, 27, trim.chosen())
    lines = spice.condition_control(1.8, 27, trim.chosen_codes(trim.PAIR))
    assert "alterparam code_a=$trim_a_chosen" in lines and "alterparam code_b=$trim_b_chosen" in lines


@pytest.mark.parametrize("code", ["13", "trim_chosen", "", {"code_a": 3, "code_b": "x"}])
def test_condition_refuses_a_code_name(code):
    with pytest.raises(spice.SpiceError):
        spice.condition_control(1.8, 27, code)


def test_gain_names_each_channel():
    single = trim.gain_control("gain_hi", "100n")
    assert single[:2] == ["alter iforce dc=100n", "alter @iforce[acmag] = 1"]
    assert [line for line in single if line.startswith("print")] == ["print gain_hi"]
    assert "let gain_hi = mag(i(vhold))" in single
    pair = trim.gain_control("gain", search=trim.PAIR)
    assert pair[0] == "alter iforce_a dc=50n"
    assert [line for line in pair if line.startswith("print")] == ["print gain_a", "print gain_b"]
    assert "let gain_a = mag(i(vhold_a))" in pair and "let gain_b = mag(i(vhold_b))" in pair


def test_measurement_runs_at_the_chosen_code():
    search = trim_bench.search_bias_control()
    assert search[:3] == ["alterparam vdd=1.8", "alterparam code=16", "alterparam lowrange=0"]
    lines = trim_bench.measure_control(1.62, -40)
    codes = [line for line in lines if line.startswith("alterparam code=")]
    assert codes == ["alterparam code=$trim_chosen"] * 2 + ["alterparam code=16"]
    untrimmed = lines.index("alterparam code=16")
    assert lines.index("let gain_untrimmed = mag(i(vhold))") > untrimmed > lines.index("print gain_lo")
    assert lines.count("option temp=-40") == 3 and lines.count("alterparam vdd=1.62") == 3


# captured ngspice output
# search_tt.log and measure_tt.log are whole tables and measurements at tt on an earlier cut
# of the circuit, whose nearest code was 13.

def test_captured_search():
    slopes = trim.slopes_from_text(case("search_tt.log"))
    assert all(80 < slopes[code] < 125 for code in trim.CODES)
    assert all(slopes[code + 1] < slopes[code] for code in trim.CODES[:-1])
    assert trim.pick_code(slopes) == 13


def test_captured_table_falls_and_the_search_picks_its_nearest_code():
    slopes = trim.falling(trim.slopes_from_text(case("search_tt.log")))
    assert trim.bracket_code(slopes.__getitem__) == (13, [15, 7, 11, 13, 12])


def test_whole_table_is_not_a_search():
    text = case("search_tt.log") + "trim_chosen = 1.300000000000e+01\n"
    with pytest.raises(trim.TrimError, match="measured codes"):
        trim.chosen_in_run(text)


# Output of the search in the standing bench's run at tt with the extracted blocks, which
# measured codes 15, 23, 19, 17 and 16 and chose 15 (see the file's first line).

def test_captured_bracket_search():
    text = case("search_bracket_tt.log")
    slopes = trim.measured_slopes(text)
    assert list(slopes) == [15, 23, 19, 17, 16]
    assert slopes[15] == pytest.approx(100.159, abs=1e-3) and slopes[16] == pytest.approx(99.581, abs=1e-3)
    assert trim.chosen_in_run(text) == {"code": 15}


@pytest.mark.parametrize("wrong", [16, 14, 31])
def test_captured_bracket_search_checks_the_printed_choice(wrong):
    text = case("search_bracket_tt.log")
    with pytest.raises(trim.TrimError, match="chose code"):
        trim.chosen_in_run(miscount(text, "trim_chosen", wrong))


def test_captured_bracket_search_without_its_choice_fails():
    text = re.sub(r"(?m)^trim_chosen = .*$\n", "", case("search_bracket_tt.log"))
    with pytest.raises(spice.SpiceError, match="trim_chosen"):
        trim.chosen_in_run(text)


@pytest.mark.parametrize("code", [23, 17])
def test_captured_bracket_search_with_a_code_dropped_fails(code):
    text = drop_lines(case("search_bracket_tt.log"), code)
    with pytest.raises(trim.TrimError):
        trim.chosen_in_run(text)


def test_captured_bracket_search_with_two_steps_swapped_fails():
    text = case("search_bracket_tt.log")
    swapped = text.replace("trim_code = 2.300000000000e+01", "trim_code = X").replace(
        "trim_code = 1.900000000000e+01", "trim_code = 2.300000000000e+01").replace(
        "trim_code = X", "trim_code = 1.900000000000e+01")
    assert swapped != text
    with pytest.raises(trim.TrimError, match="lead through"):
        trim.chosen_in_run(swapped)


def test_captured_measurement():
    figures = spice.read_figures(case("measure_tt.log"), ["gain_hi", "gain_lo", "gain_untrimmed", "switch_ohm"])
    assert figures["gain_hi"] == pytest.approx(100, rel=0.02)
    assert figures["gain_lo"] == pytest.approx(100 / 3, rel=0.03)


# in-run pick on stand-in channels
# Each slope is top + rise*code + bend*(code - 15.5)^2, so codes 15 and 16 tie whenever
# rise is zero.

def slope_table(top, rise, bend):
    return {code: top + rise * code + bend * (code - 15.5) ** 2 for code in trim.CODES}


FALLS = "the search takes the slope to fall as the code rises, and this table's does not"

SINGLE_TABLES = [
    ((120, -1.5, 0), 13),
    ((110, -0.6, 0), 17),
    ((100.3, -0.4, 0), 1),
    pytest.param((80, 1.2, 0), 17, marks=pytest.mark.xfail(strict=True, reason=FALLS)),
    pytest.param((100.2, 0, -1), 15, marks=pytest.mark.xfail(strict=True, reason=FALLS)),
    ((95, -1, 0), 0),
    ((140, -1, 0), 31),
]


def run_search(folder, name, params, search, after):
    netlist = case_text(name, params)
    control = trim.search_control(search=search) + after
    _, log = run_text(spice.deck_text(netlist, control), folder, name)
    return log


def miscount(text, name, code):
    """The text with the printed choice NAME set to another code."""
    text, count = re.subn(rf"(?m)^{name} = .*$", f"{name} = {code:.12e}", text)
    assert count == 1
    return text


@pytest.mark.parametrize("table, code", SINGLE_TABLES)
def test_search_in_run(tmp_path, table, code):
    # code is the table's nearest code; the search must end on it
    top, rise, bend = table
    assert trim.pick_code(slope_table(*table)) == code
    after = spice.condition_control(1.8, 27, trim.chosen()) + ["op", "let after_code = v(code)", "print after_code"]
    log = run_search(tmp_path, "trim_standin.spice", {"top": top, "rise": rise, "bend": bend}, trim.SINGLE, after)
    measured = trim.measured_slopes(log)
    assert measured == pytest.approx({code: slope_table(*table)[code] for code in measured}, rel=1e-9)
    assert len(measured) <= trim.STEPS
    assert trim.chosen_in_run(log) == {"code": code}
    assert spice.read_figures(log, ["after_code"])["after_code"] == code
    wrong = code + 1 if code < 31 else 30
    with pytest.raises(trim.TrimError):
        trim.chosen_in_run(miscount(log, "trim_chosen", wrong))


PAIR_TABLES = [
    ((120, -1.5, 0), 13, (110, -0.6, 0), 17),
    # A ends after five steps and B after six
    ((95, -1, 0), 0, (140, -1, 0), 31),
    pytest.param((120, -1.5, 0), 13, (80, 1.2, 0), 17, marks=pytest.mark.xfail(strict=True, reason=FALLS)),
    pytest.param((100.2, 0, -1), 15, (140, -1, 0), 31, marks=pytest.mark.xfail(strict=True, reason=FALLS)),
]


@pytest.mark.parametrize("table_a, code_a, table_b, code_b", PAIR_TABLES)
def test_pair_search_in_run(tmp_path, table_a, code_a, table_b, code_b):
    params = {f"{part}_{side}": value for side, table in (("a", table_a), ("b", table_b))
              for part, value in zip(("top", "rise", "bend"), table)}
    after = spice.condition_control(1.8, 27, trim.chosen_codes(trim.PAIR))
    after += ["op", "let after_a = v(code_a)", "let after_b = v(code_b)", "print after_a after_b"]
    log = run_search(tmp_path, "pair_trim_standin.spice", params, trim.PAIR, after)
    channel_a, channel_b = trim.PAIR.channels
    for channel, table in ((channel_a, table_a), (channel_b, table_b)):
        measured = trim.measured_slopes(log, channel)
        assert measured == pytest.approx({code: slope_table(*table)[code] for code in measured}, rel=1e-9)
    assert trim.chosen_in_run(log, trim.PAIR) == {"code_a": code_a, "code_b": code_b}
    assert spice.read_figures(log, ["after_a", "after_b"]) == {"after_a": code_a, "after_b": code_b}
    with pytest.raises(trim.TrimError, match="trim_b"):
        trim.chosen_in_run(miscount(log, "trim_b_chosen", code_a), trim.PAIR)
