import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import pair_wake  # noqa: E402
from photoamp import wake  # noqa: E402

EDGE = 20e-6
FINAL = 10e-6
TIME = np.arange(0, EDGE + 600e-6, 0.1e-6)


def waking(tau, start=0.0, final=FINAL):
    """Asleep at zero before the edge, then an exponential from start to final."""
    after = np.clip(TIME - EDGE, 0, None)
    output = final + (start - final) * np.exp(-after / tau)
    return np.where(TIME > EDGE, output, 0.0)


# known answers

def test_exponential_from_zero():
    # 1 % of the step is left after ln(100) time constants
    assert wake.wake_time(TIME, waking(20e-6), EDGE, FINAL) == pytest.approx(20e-6 * math.log(100), abs=0.2e-6)


def test_twice_the_time_constant_takes_twice_as_long():
    short = wake.wake_time(TIME, waking(20e-6), EDGE, FINAL)
    long = wake.wake_time(TIME, waking(40e-6), EDGE, FINAL)
    assert long == pytest.approx(2 * short, rel=0.01)


def test_overshoot_settles_from_above():
    # a 40 % overshoot leaves the band after ln(40) time constants
    output = waking(20e-6, start=1.4 * FINAL)
    assert wake.wake_time(TIME, output, EDGE, FINAL) == pytest.approx(20e-6 * math.log(40), abs=0.2e-6)


def test_negative_output_uses_the_size_of_the_band():
    assert wake.wake_time(TIME, -waking(20e-6), EDGE, -FINAL) == pytest.approx(20e-6 * math.log(100), abs=0.2e-6)


def test_time_runs_from_the_edge():
    output = waking(20e-6)
    early = wake.wake_time(TIME, output, EDGE, FINAL)
    assert wake.wake_time(TIME, output, EDGE - 10e-6, FINAL) == pytest.approx(early + 10e-6, abs=0.2e-6)


# refusals

def test_a_tail_that_still_moves_fails():
    # 400 us leaves about 0.2 % still moving over the last 100 us, over a fifth of the band
    with pytest.raises(wake.WakeError, match="still moves"):
        wake.wake_time(TIME, waking(400e-6), EDGE, FINAL)


def test_a_wrong_final_value_fails():
    with pytest.raises(wake.WakeError, match="last window"):
        wake.wake_time(TIME, waking(20e-6), EDGE, 1.02 * FINAL)


def test_a_record_that_never_slept_fails():
    with pytest.raises(wake.WakeError, match="never leaves"):
        wake.wake_time(TIME, np.full_like(TIME, FINAL), EDGE, FINAL)


@pytest.mark.parametrize("edge", [TIME[-1] - 50e-6, TIME[-1] + 1e-6, -1e-6])
def test_an_edge_without_a_window_after_it_fails(edge):
    with pytest.raises(wake.WakeError, match="edge"):
        wake.wake_time(TIME, waking(20e-6), edge, FINAL)


@pytest.mark.parametrize("final", [0.0, math.nan, math.inf])
def test_a_final_value_without_a_band_fails(final):
    with pytest.raises(wake.WakeError):
        wake.wake_time(TIME, waking(20e-6), EDGE, final)


def test_a_garbled_record_fails():
    output = waking(20e-6)
    with pytest.raises(wake.WakeError, match="forwards"):
        wake.wake_time(TIME[::-1], output, EDGE, FINAL)
    with pytest.raises(wake.WakeError, match="as long"):
        wake.wake_time(TIME, output[:-3], EDGE, FINAL)
    broken = output.copy()
    broken[500] = math.nan
    with pytest.raises(wake.WakeError, match="finite"):
        wake.wake_time(TIME, broken, EDGE, FINAL)
    with pytest.raises(wake.WakeError, match="forwards"):
        wake.wake_time([], [], EDGE, FINAL)


# crossings and worst

def test_crossing_is_interpolated_and_taken_after_the_edge():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    trace = np.array([1.0, 0.0, 0.0, 0.5, 1.5])
    assert wake.crossing(time, trace, 0.5, 1.0) == pytest.approx(3.5)
    assert wake.crossing(time, trace, 0.5, 0.25) == pytest.approx(2.5)
    with pytest.raises(wake.WakeError, match="never rises"):
        wake.crossing(time, trace, 0.5, 2.0)
    with pytest.raises(wake.WakeError, match="never rises"):
        wake.crossing(time, 1.0 - trace, 1.5, 0.9)


def test_value_at():
    assert wake.value_at([0.0, 2.0], [1.0, 3.0], 0.5) == pytest.approx(1.5)
    with pytest.raises(wake.WakeError, match="outside"):
        wake.value_at([0.0, 2.0], [1.0, 3.0], 2.5)


@pytest.mark.parametrize("values, expected", [
    ({"a": 60e-6, "b": 90e-6}, (90e-6, "b")),
    ({"a": 90e-6, "b": 60e-6}, (90e-6, "a")),
    ({"a": 45e-6}, (45e-6, "a")),
])
def test_worst_in_either_order(values, expected):
    assert wake.worst(values) == expected


@pytest.mark.parametrize("values", [{}, {"a": 1.0, "b": math.nan}, {"a": math.nan, "b": 1.0}])
def test_worst_refuses_nothing_or_not_finite(values):
    with pytest.raises(wake.WakeError):
        wake.worst(values)


# the bench's write

def sources(lines):
    return {line.split("[")[0].split("@")[1]: line for line in lines}


def test_one_channel_wakes_onto_d2():
    lines = sources(pair_wake.edge_lines(0, 1.8))
    assert sorted(lines) == ["va2", "vp2", "vsleep_a"]
    assert lines["vsleep_a"].endswith("[ 0 1.8 2e-05 1.8 2.0002e-05 0 ]")
    assert lines["va2"].endswith("[ 0 1.8 2e-05 1.8 2.0002e-05 0 ]")
    assert lines["vp2"].endswith("[ 0 0 2e-05 0 2.0002e-05 1.8 ]")


def test_both_channels_wake_on_one_write():
    lines = sources(pair_wake.edge_lines(1, 1.62))
    assert sorted(lines) == ["va2", "vb3", "vp2", "vp3", "vsleep_a", "vsleep_b"]
    assert lines["vb3"].endswith("[ 0 1.62 2e-05 1.62 2.0002e-05 0 ]")
    assert lines["vsleep_b"].endswith("[ 0 1.62 2e-05 1.62 2.0002e-05 0 ]")


def test_control_sets_the_asleep_word_before_the_transient():
    lines = pair_wake.wake_control(1.8, 27, 1, 0)
    tran = next(index for index, line in enumerate(lines) if line.startswith("tran "))
    awake_op = lines.index("op")
    assert lines[:awake_op].count("alterparam sleep_a=0") == 1
    assert "alterparam sleep_a=1" in lines[awake_op:tran] and "alterparam sleep_b=0" in lines[awake_op:tran]
    assert "alterparam diode_a=-1" in lines[awake_op:tran] and "alterparam diode_b=1" in lines[awake_op:tran]
    assert "alterparam iph2=1.5e-07" in lines


def test_an_unsettled_wake_reads_the_record_length():
    # a tail that still moves and a wrong final value both read as the whole record after the edge
    for output, final in ((waking(400e-6), FINAL), (waking(20e-6), 1.02 * FINAL)):
        value, reason = wake.wake_figure(TIME, output, EDGE, final)
        assert value == pytest.approx(TIME[-1] - EDGE)
        assert reason


def test_a_settled_wake_reads_its_time():
    value, reason = wake.wake_figure(TIME, waking(20e-6), EDGE, FINAL)
    assert value == pytest.approx(20e-6 * math.log(100), abs=0.2e-6)
    assert reason == ""


def test_a_record_that_cannot_be_timed_still_fails():
    with pytest.raises(wake.WakeError, match="never leaves"):
        wake.wake_figure(TIME, np.full_like(TIME, FINAL), EDGE, FINAL)
    with pytest.raises(wake.WakeError, match="forwards"):
        wake.wake_figure(TIME[::-1], waking(20e-6), EDGE, FINAL)
