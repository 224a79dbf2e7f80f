"""Known-answer tests of the range change measurement, benches/range_change.ctl."""

import pytest

from spice import run_case

CASE = "range_change_fixture.spice"
FIGURES = ("spike_up_ua", "spike_down_ua", "settle_up_us", "settle_down_us", "level_hi_ua", "level_lo_ua", "step_ua")


def test_levels_spikes_and_settling(tmp_path):
    values, log = run_case(CASE, tmp_path)
    assert values["level_hi_ua"] == pytest.approx(10.0, abs=1e-3), log
    assert values["level_lo_ua"] == pytest.approx(6.0, abs=1e-3)
    assert values["step_ua"] == pytest.approx(4.0, abs=1e-3)
    assert values["spike_up_ua"] == pytest.approx(0.5, abs=1e-3)
    assert values["spike_down_ua"] == pytest.approx(0.3, abs=1e-3)
    assert values["settle_up_us"] == pytest.approx(30.0, abs=0.2)
    assert values["settle_down_us"] == pytest.approx(20.0, abs=0.2)


# unequal values in both orders, so that a swapped edge or a factor of 2 shows
@pytest.mark.parametrize("spike_up, spike_down, settle_up, settle_down", [
    (0.5, 0.25, 30, 15), (0.25, 0.5, 15, 30), (1.0, 0.5, 60, 30), (0.8, 0.1, 10, 80)])
def test_each_edge_gets_its_own_figures(tmp_path, spike_up, spike_down, settle_up, settle_down):
    values, log = run_case(CASE, tmp_path, {"spike_up": spike_up, "spike_down": spike_down,
                                            "settle_up": f"{settle_up}u", "settle_down": f"{settle_down}u"})
    assert values["spike_up_ua"] == pytest.approx(spike_up, abs=1e-3), log
    assert values["spike_down_ua"] == pytest.approx(spike_down, abs=1e-3)
    assert values["settle_up_us"] == pytest.approx(settle_up, abs=0.2)
    assert values["settle_down_us"] == pytest.approx(settle_down, abs=0.2)


# a spike beyond either level of the band counts, and is printed as a positive figure
@pytest.mark.parametrize("side_up, side_down", [(-1, 1), (1, -1), (1, 1), (-1, -1)])
def test_spike_on_either_side(tmp_path, side_up, side_down):
    values, log = run_case(CASE, tmp_path, {"spike_up": 0.4, "spike_down": 0.7,
                                            "side_up": side_up, "side_down": side_down})
    assert values["spike_up_ua"] == pytest.approx(0.4, abs=1e-3), log
    assert values["spike_down_ua"] == pytest.approx(0.7, abs=1e-3)


# a falling range gives a negative step, which the step's row must see as such
def test_step_keeps_its_sign(tmp_path):
    values, log = run_case(CASE, tmp_path, {"high": 6, "low": 10, "spike_up": 0.5, "side_up": 1})
    assert values["step_ua"] == pytest.approx(-4.0, abs=1e-3), log
    assert values["level_hi_ua"] == pytest.approx(6.0, abs=1e-3)


def test_run_too_short_prints_nothing(tmp_path):
    values, log = run_case(CASE, tmp_path, {"run_length": "320u"})
    assert not any(name in values for name in FIGURES), log
    assert "no figure printed" in log


def test_edges_out_of_order_print_nothing(tmp_path):
    values, log = run_case(CASE, tmp_path, {"mark_up": "300u", "mark_down": "100u"})
    assert not any(name in values for name in FIGURES), log
    assert "no figure printed" in log


def test_missing_output_fails(tmp_path):
    values, log = run_case("range_change_no_output.spice", tmp_path)
    assert not any(name in values for name in FIGURES), log
    assert "no such vector" in log
    assert "no figure printed" in log
