"""Known-answer tests of the power-up settling measurement, benches/powerup_settle.ctl."""

import math

import pytest

from spice import run_case

CASE = "powerup_fixture.spice"


def expected_us(tau_us):
    # a 20 % start decays into the 1 % band after tau*ln(20)
    return tau_us * math.log(20)


@pytest.mark.parametrize("tau, span", [(200, "2m"), (400, "4m"), (100, "2m")])
def test_settling_of_known_exponential(tmp_path, tau, span):
    values, log = run_case(CASE, tmp_path, {"tau": f"{tau}u", "span": span})
    assert values["settle_us"] == pytest.approx(expected_us(tau), abs=3), log
    assert values["final_ua"] == pytest.approx(10.0, rel=1e-3)


# from below and from above, at unequal levels
@pytest.mark.parametrize("final, sign", [(5, 1), (20, -1), (20, 1), (5, -1)])
def test_either_side_and_level(tmp_path, final, sign):
    values, log = run_case(CASE, tmp_path, {"final": f"{final}u", "sign": sign})
    assert values["settle_us"] == pytest.approx(expected_us(200), abs=3), log
    assert values["final_ua"] == pytest.approx(final, rel=1e-3)


def test_run_shorter_than_the_final_window_prints_nothing(tmp_path):
    values, log = run_case(CASE, tmp_path, {"span": "40u"})
    assert "settle_us" not in values and "final_ua" not in values, log
    assert "no figure printed" in log


def test_dead_output_prints_nothing(tmp_path):
    values, log = run_case(CASE, tmp_path, {"final": 0})
    assert "settle_us" not in values, log
    assert "no figure printed" in log
