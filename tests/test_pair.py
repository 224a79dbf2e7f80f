"""Select decode, settling sequence and gain match of the channel pair."""

import itertools
import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import pair_settle  # noqa: E402
import pair_trim  # noqa: E402
from photoamp import settle, trim  # noqa: E402

DIODES = (None, 0, 1, 2, 3)
ROUTES = [pair_settle.START] + [route for _, route in pair_settle.MOVES]


def check_rule(route, levels):
    """Gate levels (0 = on) against the select rule for one route."""
    diode_a, diode_b = route
    for k in range(4):
        on = [kind for kind in "abp" if levels[f"{kind}{k}"] == 0]
        assert len(on) == 1, (route, k, on)
        expected = "a" if diode_a == k else "b" if diode_b == k else "p"
        assert on == [expected], (route, k)
    for kind in "ab":
        assert sum(levels[f"{kind}{k}"] == 0 for k in range(4)) <= 1, (route, kind)


# gate decode

@pytest.mark.parametrize("route", sorted(set(ROUTES) | {(2, 2), (None, None), (3, None), (None, 0)},
                                         key=str))
def test_gates_follow_the_rule(route):
    check_rule(route, pair_settle.gates(route))


def test_b_does_not_take_the_diode_of_a():
    levels = pair_settle.gates((2, 2))
    assert (levels["a2"], levels["b2"], levels["p2"]) == (0, 1, 1)
    assert all(levels[f"b{k}"] == 1 for k in range(4))
    assert [levels[f"p{k}"] for k in range(4)] == [0, 0, 1, 0]


def spice_condition(text):
    return text.replace("&&", " and ").replace("||", " or ")


def test_pins_decode_the_gates_as_the_rule():
    sources = {}
    pins = {}
    for line in (ROOT / "benches" / "pair_pins.spice").read_text().splitlines():
        words = line.split(None, 3)
        if re.fullmatch(r"v[abp]\d", words[0] if words else ""):
            condition, _, choices = words[3].strip("{}").partition("?")
            high, _, low = choices.partition(":")
            sources[words[0][1:]] = (words[1], spice_condition(condition), high, low)
        elif re.fullmatch(r"r[abp]\d", words[0] if words else ""):
            pins[words[1]] = words[2]
    assert sorted(sources) == sorted(f"{kind}{k}" for kind in "abp" for k in range(4))
    assert all(pins[node] == f"{name}_n" for name, (node, *_) in sources.items())
    for diode_a, diode_b in itertools.product((-1, 0, 1, 2, 3), repeat=2):
        names = {"diode_a": diode_a, "diode_b": diode_b, "vdd": 1.8}
        levels = {}
        for name, (_, condition, yes, no) in sources.items():
            level = eval(yes if eval(condition, names) else no, names)
            assert level in (0, 1.8)
            levels[name] = int(level > 0.9)
        route = tuple(None if diode < 0 else diode for diode in (diode_a, diode_b))
        check_rule(route, levels)
        assert levels == pair_settle.gates(route)


# settling sequence

@pytest.mark.parametrize("before, after, outputs", [
    ((0, 1), (2, 1), {0}),
    ((0, 1), (0, 3), {1}),
    ((0, 1), (1, 0), {0, 1}),
    ((0, 1), (0, None), {1}),
    ((0, None), (0, 1), {1}),
    ((0, 1), (0, 1), set()),
])
def test_moved_outputs(before, after, outputs):
    assert pair_settle.moved(before, after) == outputs


def test_events_of_the_eight_moves():
    events = pair_settle.events()
    assert len(events) == len(pair_settle.MOVES) == 8
    times = [time for time, _ in events]
    assert times == pytest.approx([pair_settle.FIRST_EDGE + number * pair_settle.SPACING for number in range(8)])
    assert [outputs for _, outputs in events] == [{0}, {0}, {1}, {1}, {0, 1}, {0, 1}, {1}, {1}]
    assert pair_settle.SPACING > 2 * settle.WINDOW and pair_settle.FIRST_EDGE > settle.WINDOW
    assert ROUTES[-1] == pair_settle.START


def test_every_route_keeps_the_rule():
    for route in ROUTES:
        check_rule(route, pair_settle.gates(route))


def test_gate_waveforms_change_only_where_a_gate_does():
    vdd = 1.62
    waveforms = pair_settle.gate_waveforms(vdd)
    assert sorted(waveforms) == sorted(pair_settle.gates(pair_settle.START))
    for name, points in waveforms.items():
        times = [time for time, _ in points]
        assert times == sorted(set(times)), name
        assert {level for _, level in points} <= {0, vdd}, name
        assert points[0] == (0.0, pair_settle.gates(pair_settle.START)[name] * vdd)
        expected = []
        for number in range(1, len(ROUTES)):
            old, new = pair_settle.gates(ROUTES[number - 1])[name], pair_settle.gates(ROUTES[number])[name]
            if old != new:
                edge = pair_settle.FIRST_EDGE + (number - 1) * pair_settle.SPACING
                expected += [(edge, old * vdd), (edge + pair_settle.EDGE, new * vdd)]
        flat = [value for point in points[1:] for value in point]
        assert flat == pytest.approx([value for point in expected for value in point], abs=1e-15), name


def test_parked_diode_gates_move_at_the_first_edge():
    waveforms = pair_settle.gate_waveforms(1.8)
    edge = pair_settle.FIRST_EDGE
    assert waveforms["a2"][1:3] == [(edge, 1.8), (edge + pair_settle.EDGE, 0)]
    assert waveforms["p2"][1:3] == [(edge, 0), (edge + pair_settle.EDGE, 1.8)]
    assert waveforms["a0"][1:3] == [(edge, 0), (edge + pair_settle.EDGE, 1.8)]
    assert waveforms["p0"][1:3] == [(edge, 1.8), (edge + pair_settle.EDGE, 0)]
    assert len(waveforms["b2"]) == 1


# gain match

@pytest.mark.parametrize("gain_a, gain_b, expected", [
    (100, 98, 2 / 99 * 100),
    (98, 100, 2 / 99 * 100),
    (50, 150, 100.0),
    (150, 50, 100.0),
    (100, 100, 0.0),
])
def test_match_in_either_order(gain_a, gain_b, expected):
    assert pair_trim.match_pct(gain_a, gain_b) == pytest.approx(expected, rel=1e-12)


@pytest.mark.parametrize("gain_a, gain_b", [(0, 0), (-100, -98), (1, -1), (1, -3), (float("nan"), 100)])
def test_match_refuses_a_mean_that_is_not_positive(gain_a, gain_b):
    with pytest.raises(trim.TrimError):
        pair_trim.match_pct(gain_a, gain_b)
