"""Known-answer tests of the pair's settling measurement, photoamp/settle.py."""

import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from photoamp import settle  # noqa: E402

TIME = np.linspace(0, 800e-6, 40001)
EDGES = (100e-6, 300e-6, 500e-6)


def step(start, level, edge, tau):
    """Held at start, then an exponential approach to level from the edge on."""
    late = np.clip(TIME - edge, 0, None)
    return np.where(TIME > edge, level + (start - level) * np.exp(-late / tau), start)


def bump(height, centre, width=1e-6):
    return height * np.exp(-0.5 * ((TIME - centre) / width) ** 2)


def two_outputs(tau=2e-6):
    # A moves at the first and last event, B at the last two; each held output gets a bump.
    output_a = step(10e-6, 20e-6, EDGES[0], tau) + bump(0.2e-6, 310e-6)
    output_a = np.where(TIME > EDGES[2], step(20e-6, 15e-6, EDGES[2], 3e-6), output_a)
    output_b = 8e-6 + bump(0.1e-6, 104e-6)
    output_b = np.where(TIME > EDGES[1], step(8e-6, 4e-6, EDGES[1], 1e-6), output_b)
    output_b = np.where(TIME > EDGES[2], step(4e-6, 12e-6, EDGES[2], 5e-6), output_b)
    return [output_a, output_b]


EVENTS = [(EDGES[0], {0}), (EDGES[1], {1}), (EDGES[2], {0, 1})]


def settle_time(tau, start, level):
    return tau * math.log(abs(start - level) / (settle.BAND * abs(level)))


@pytest.mark.parametrize("tau", [1e-6, 2e-6, 4e-6])
def test_exponential_settles_at_known_time(tau):
    first = settle.measure(TIME, two_outputs(tau), EVENTS)[0]
    assert first["settle"][0] == pytest.approx(settle_time(tau, 10e-6, 20e-6), rel=0.02)
    assert first["peak"][0] == pytest.approx(10e-6, rel=0.025)


def test_each_event_reads_the_outputs_it_moves():
    figures = settle.measure(TIME, two_outputs(), EVENTS)
    assert [result["time"] for result in figures] == list(EDGES)
    assert [sorted(result["settle"]) for result in figures] == [[0], [1], [0, 1]]
    assert [sorted(result["peak"]) for result in figures] == [[0], [1], [0, 1]]
    assert [sorted(result["excursion"]) for result in figures] == [[1], [0], []]

    first, second, third = figures
    assert first["excursion"][1] == pytest.approx(0.1e-6, rel=0.01)
    assert second["excursion"][0] == pytest.approx(0.2e-6, rel=0.01)
    assert second["settle"][1] == pytest.approx(settle_time(1e-6, 8e-6, 4e-6), rel=0.02)
    assert second["peak"][1] == pytest.approx(4e-6, rel=0.01)
    assert third["settle"][0] == pytest.approx(settle_time(3e-6, 20e-6, 15e-6), rel=0.02)
    assert third["settle"][1] == pytest.approx(settle_time(5e-6, 4e-6, 12e-6), rel=0.02)
    assert third["peak"][0] == pytest.approx(5e-6, rel=0.01)
    assert third["peak"][1] == pytest.approx(8e-6, rel=0.01)


def test_overshoot_sets_the_peak():
    # An overshoot of 3 uA past the new level outweighs the 2 uA step.
    output = step(10e-6, 12e-6, EDGES[0], 2e-6) + bump(3e-6, 110e-6)
    result = settle.measure(TIME, [output], [(EDGES[0], {0})])[0]
    assert result["peak"][0] == pytest.approx(3e-6, rel=0.01)
    assert result["settle"][0] > 10e-6


def test_output_inside_band_settles_at_once():
    output = step(10e-6, 10.05e-6, EDGES[0], 2e-6)
    result = settle.measure(TIME, [output], [(EDGES[0], {0})])[0]
    assert result["settle"][0] == 0.0


def test_window_mean_of_ramp_with_ends_between_samples():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    assert settle.window_mean(time, 3 * time + 1, 0.5, 2.5) == pytest.approx(5.5, abs=1e-12)
    assert settle.window_mean(time, 3 * time + 1, 0.25, 0.75) == pytest.approx(2.5, abs=1e-12)
    assert settle.window_mean(time, 3 * time + 1, 0.0, 4.0) == pytest.approx(7.0, abs=1e-12)


def test_window_mean_of_square():
    time = np.linspace(0, 2, 2001)
    assert settle.window_mean(time, time ** 2, 0.3, 1.7) == pytest.approx((1.7 ** 3 - 0.3 ** 3) / 4.2, rel=1e-5)


@pytest.mark.parametrize("start, stop", [(-0.5, 1.0), (3.0, 4.5), (2.0, 2.0), (2.0, 1.0)])
def test_window_outside_the_record_raises(start, stop):
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    with pytest.raises(settle.SettleError):
        settle.window_mean(time, time, start, stop)


# worst

def figures_of(settles):
    return [{"settle": values, "peak": {}, "excursion": {}} for values in settles]


@pytest.mark.parametrize("settles, expected", [
    ([{0: 1e-6, 1: 3e-6}, {0: 2e-6}], (3e-6, 0, 1)),
    ([{1: 3e-6, 0: 1e-6}, {0: 2e-6}], (3e-6, 0, 1)),
    ([{0: 2e-6}, {0: 1e-6, 1: 3e-6}], (3e-6, 1, 1)),
    ([{0: 3e-6, 1: 1e-6}, {1: 2e-6}], (3e-6, 0, 0)),
    ([{0: 1e-6}, {1: 2e-6}, {0: 5e-6}], (5e-6, 2, 0)),
])
def test_worst_in_either_order(settles, expected):
    assert settle.worst(figures_of(settles), "settle") == expected


def test_worst_of_no_figure_is_none():
    assert settle.worst(figures_of([{0: 1e-6}]), "excursion") is None


@pytest.mark.parametrize("value", [math.nan, math.inf])
def test_worst_refuses_a_value_that_is_not_finite(value):
    with pytest.raises(settle.SettleError):
        settle.worst(figures_of([{0: 1e-6}, {1: value}]), "settle")


# refusals

def garbled(kind):
    time, outputs, events = TIME.copy(), two_outputs(), list(EVENTS)
    if kind == "time repeats":
        time[1000] = time[999]
    elif kind == "time runs back":
        time[1000], time[1001] = time[1001], time[1000]
    elif kind == "nan output":
        outputs[1][20000] = math.nan
    elif kind == "nan time":
        time[-1] = math.nan
    elif kind == "short output":
        outputs[0] = outputs[0][:-1]
    elif kind == "events within two windows":
        events[1] = (EDGES[0] + 1.5 * settle.WINDOW, {1})
    elif kind == "events out of order":
        events = [events[1], events[0], events[2]]
    elif kind == "no event":
        events = []
    elif kind == "record ends early":
        kept = time <= EDGES[2] + 1.5 * settle.WINDOW
        time, outputs = time[kept], [values[kept] for values in outputs]
    elif kind == "third output":
        events[2] = (EDGES[2], {0, 2})
    elif kind == "event before the record":
        events = [(settle.WINDOW / 2, {0})] + events
    return time, outputs, events


@pytest.mark.parametrize("kind", ["time repeats", "time runs back", "nan output", "nan time", "short output",
                                  "events within two windows", "events out of order", "no event",
                                  "record ends early", "third output", "event before the record"])
def test_garbled_record_raises(kind):
    with pytest.raises(settle.SettleError):
        settle.measure(*garbled(kind))
