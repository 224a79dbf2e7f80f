"""Known-answer tests of the loop-gain, bandwidth and bias-check snippets used by the benches."""

import cmath
import math

import numpy as np
import pytest

from spice import run_case


def two_pole_margin(gain, p2):
    frequency = np.logspace(1, 9, 400001)
    loop = gain * 10e3 / 10.1e3 / ((1 + 1j * frequency / 1e3) * (1 + 1j * frequency / p2))
    last = np.where(abs(loop) >= 1)[0][-1]
    return 180 + math.degrees(cmath.phase(loop[last])), frequency[last]


@pytest.mark.parametrize("gain, p2", [(1000, 1e6), (2000, 1e6), (1000, 3e6)])
def test_tian_matches_two_pole_loop(tmp_path, gain, p2):
    values, log = run_case("tian_two_pole.spice", tmp_path, {"gain": gain, "p2": p2})
    margin, crossing = two_pole_margin(gain, p2)
    assert values["margin"] == pytest.approx(margin, abs=0.3), log
    assert values["fcross"] == pytest.approx(crossing, rel=0.01)


def test_tian_doubled_gain_moves_margin(tmp_path):
    single, _ = run_case("tian_two_pole.spice", tmp_path, {"gain": 1000})
    double, _ = run_case("tian_two_pole.spice", tmp_path, {"gain": 2000})
    assert single["margin"] - double["margin"] > 5


def test_tian_refuses_positive_feedback(tmp_path):
    values, log = run_case("tian_two_pole.spice", tmp_path, {"gain": -1000})
    assert "margin" not in values
    assert "positive feedback" in log


@pytest.mark.parametrize("resistance, expected_khz", [("1k", 159.155), ("2k", 79.577)])
def test_f3db_of_rc(tmp_path, resistance, expected_khz):
    values, log = run_case("rc_lowpass.spice", tmp_path, {"rvalue": resistance})
    assert values["f3db_khz"] == pytest.approx(expected_khz, rel=0.005), log


def test_f3db_missing_on_rising_response(tmp_path):
    values, log = run_case("rc_highpass.spice", tmp_path)
    assert "f3db_khz" not in values
    assert "failed" in log


@pytest.mark.parametrize("iref, im1, biased", [
    (2.2, 44, 1), (3.2, 44, 1), (2.2, 23, 1), (1.0, 44, 0), (3.4, 44, 0), (2.2, 21, 0), (2.2, 67, 0), (0, 0, 0)])
def test_operating_point_window(tmp_path, iref, im1, biased):
    values, log = run_case("opcheck_fixture.spice", tmp_path, {"iref": f"{iref}u", "im1": f"{im1}u"})
    assert values["iref_ua"] == pytest.approx(iref, abs=1e-3)
    assert values["im1_ua"] == pytest.approx(im1, abs=1e-3)
    assert values["biased"] == biased
    assert ("no figure printed" in log) == (not biased)


@pytest.mark.parametrize("iref, im1_a, im1_b, biased", [
    (2.2, 44, 44, 1), (1.2, 23, 65, 1), (3.2, 65, 23, 1),
    (1.0, 44, 44, 0), (3.4, 44, 44, 0),
    (2.2, 21, 44, 0), (2.2, 67, 44, 0),
    (2.2, 44, 21, 0), (2.2, 44, 67, 0),
    (0, 0, 0, 0)])
def test_pair_operating_point_window(tmp_path, iref, im1_a, im1_b, biased):
    params = {"iref": f"{iref}u", "im1_a": f"{im1_a}u", "im1_b": f"{im1_b}u"}
    values, log = run_case("pair_opcheck_fixture.spice", tmp_path, params)
    assert values["iref_ua"] == pytest.approx(iref, abs=1e-3), log
    assert values["im1_a_ua"] == pytest.approx(im1_a, abs=1e-3)
    assert values["im1_b_ua"] == pytest.approx(im1_b, abs=1e-3)
    assert values["biased"] == biased
    assert ("no figure printed" in log) == (not biased)


@pytest.mark.parametrize("amplitude, gain", [("1u", 100.0), ("2u", 200.0), ("0.5u", 50.0)])
def test_sine_gain_of_known_output(tmp_path, amplitude, gain):
    values, log = run_case("sine_output.spice", tmp_path, {"amplitude": amplitude})
    assert values["gain"] == pytest.approx(gain, rel=0.002), log


@pytest.mark.parametrize("iph, shot, expected", [("100n", 1, 179.0), ("200n", 1, 253.2), ("100n", 0, 1.29)])
def test_photodiode_shot_noise(tmp_path, iph, shot, expected):
    values, log = run_case("photodiode_shot.spice", tmp_path, {"iph": iph, "shot": shot})
    assert values["in_fa"] == pytest.approx(expected, rel=0.005), log


@pytest.mark.parametrize("tdelay, ifinal, expected_us", [("5u", "2u", 10.0), ("15u", "2u", 20.0), ("5u", "4u", 10.0),
                                                          ("5u", "0.3u", 50.0)])
def test_startup_time(tmp_path, tdelay, ifinal, expected_us):
    values, log = run_case("startup_fixture.spice", tmp_path, {"tdelay": tdelay, "ifinal": ifinal})
    assert values["time_us"] == pytest.approx(expected_us, abs=0.05), log


@pytest.mark.parametrize("rload, expected_ua", [("10k", 180.0), ("20k", 90.0)])
def test_supply_current_is_positive_and_scaled(tmp_path, rload, expected_ua):
    values, log = run_case("supply_fixture.spice", tmp_path, {"rload": rload})
    assert values["idd_ua"] == pytest.approx(expected_ua, rel=0.001), log
