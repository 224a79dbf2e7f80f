"""Known-answer tests of the linearity fit and the noise spectrum readout used by the record benches."""

import math

import numpy as np
import pytest

from spice import run_case

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19
KELVIN = 300.15
DECADES = (10, 100, 1e3, 1e4, 1e5, 1e6)
POINTS = ("in_10hz_fa", "in_100hz_fa", "in_1khz_fa", "in_10khz_fa", "in_100khz_fa", "in_1mhz_fa")


def line_fit(slope, rise, fall, start=0.0, stop=100e-9, step=5e-9):
    """Slope and largest deviation (% of the fitted span) of the fixture's output."""
    light = np.arange(start, stop + step / 2, step)
    ratio = light / 100e-9
    out = slope * light + rise * ratio**3 + fall * (1 - ratio)**3
    fitted, offset = np.polyfit(light, out, 1)
    deviation = out - (fitted * light + offset)
    span = abs(fitted * (light.max() - light.min()))
    return fitted, 100 * abs(deviation).max() / span, int(np.argmax(abs(deviation))), len(light)


# straight-line fit

def test_straight_line_has_no_deviation(tmp_path):
    values, log = run_case("linearity_fixture.spice", tmp_path)
    assert values["slope"] == pytest.approx(100.0, rel=1e-6), log
    assert values["nonlin_pct"] == pytest.approx(0.0, abs=1e-5)


@pytest.mark.parametrize("slope, rise, fall", [
    (100, 100e-9, 0), (200, 100e-9, 0), (100, 200e-9, 0), (-50, 100e-9, 0), (33.3, 0, 300e-9)])
def test_slope_and_deviation_of_known_bow(tmp_path, slope, rise, fall):
    values, log = run_case("linearity_fixture.spice", tmp_path, {"slope": slope, "rise": rise, "fall": fall})
    expected_slope, expected_pct, _, _ = line_fit(slope, rise, fall)
    assert values["slope"] == pytest.approx(expected_slope, rel=1e-5), log
    assert values["nonlin_pct"] == pytest.approx(expected_pct, rel=1e-4)


# the larger bow at the start, then at the end; a fit that read one end only would miss one
@pytest.mark.parametrize("rise, fall, worst", [(200e-9, 50e-9, -1), (50e-9, 200e-9, 0)])
def test_worst_deviation_at_either_end(tmp_path, rise, fall, worst):
    values, log = run_case("linearity_fixture.spice", tmp_path, {"rise": rise, "fall": fall})
    expected_slope, expected_pct, where, count = line_fit(100, rise, fall)
    assert where == worst % count
    assert values["slope"] == pytest.approx(expected_slope, rel=1e-5), log
    assert values["nonlin_pct"] == pytest.approx(expected_pct, rel=1e-4)


def test_falling_sweep_gives_the_same_fit(tmp_path):
    rising, log = run_case("linearity_fixture.spice", tmp_path, {"rise": 150e-9, "fall": 40e-9})
    falling, log = run_case("linearity_fixture.spice", tmp_path,
                            {"rise": 150e-9, "fall": 40e-9, "start": "100n", "stop": "0", "step": "-5n"})
    assert falling["slope"] == pytest.approx(rising["slope"], rel=1e-6), log
    assert falling["nonlin_pct"] == pytest.approx(rising["nonlin_pct"], rel=1e-5)


def test_three_times_the_range(tmp_path):
    values, log = run_case("linearity_fixture.spice", tmp_path, {"slope": 33.3, "stop": "300n", "step": "15n"})
    assert values["slope"] == pytest.approx(33.3, rel=1e-6), log
    assert values["nonlin_pct"] == pytest.approx(0.0, abs=1e-5)


@pytest.mark.parametrize("case, params", [
    ("linearity_fixture.spice", {"start": "50n", "stop": "50n"}),
    ("linearity_fixture.spice", {"step": "100n"}),
    ("linearity_fixture.spice", {"slope": 0}),
    ("linearity_short_output.spice", {}),
    ("linearity_no_output.spice", {}),
])
def test_unusable_sweep_prints_nothing(tmp_path, case, params):
    values, log = run_case(case, tmp_path, params)
    assert "slope" not in values and "nonlin_pct" not in values, log
    assert "no figure printed" in log


# noise spectrum and band

def density_fa(frequency, rvalue, copy=0, kf=0.0, idiode=1e-6):
    power = 4 * BOLTZMANN * KELVIN / rvalue + copy**2 * (2 * CHARGE * idiode + kf * idiode / frequency)
    return math.sqrt(power) * 1e15


def band_pa(rvalue, copy=0, kf=0.0, idiode=1e-6):
    white = (4 * BOLTZMANN * KELVIN / rvalue + copy**2 * 2 * CHARGE * idiode) * (40e3 - 20)
    flicker = copy**2 * kf * idiode * math.log(40e3 / 20)
    return math.sqrt(white + flicker) * 1e12


@pytest.mark.parametrize("rvalue, ohms", [("400k", 400e3), ("100k", 100e3)])
def test_resistor_thermal_noise(tmp_path, rvalue, ohms):
    values, log = run_case("noise_fixture.spice", tmp_path, {"rvalue": rvalue})
    for name, frequency in zip(POINTS, DECADES):
        assert values[name] == pytest.approx(density_fa(frequency, ohms), rel=1e-4), log
    assert values["in_band_pa"] == pytest.approx(band_pa(ohms), rel=1e-4)


# a 1/f part, so that a point read at the wrong decade or a band with the wrong ends shows
@pytest.mark.parametrize("rvalue, ohms", [("400k", 400e3), ("1g", 1e9)])
def test_flicker_spectrum_and_band(tmp_path, rvalue, ohms):
    values, log = run_case("noise_fixture.spice", tmp_path, {"rvalue": rvalue, "copy": 1, "kf": "1e-15"})
    for name, frequency in zip(POINTS, DECADES):
        assert values[name] == pytest.approx(density_fa(frequency, ohms, 1, 1e-15), rel=1e-4), log
    assert values["in_band_pa"] == pytest.approx(band_pa(ohms, 1, 1e-15), rel=1e-4)
    assert values["in_band_pa"] > 1.5 * band_pa(ohms)


def test_spectrum_file(tmp_path):
    values, log = run_case("noise_fixture.spice", tmp_path, {"copy": 1, "kf": "1e-15"})
    table = np.loadtxt(tmp_path / "noise_spectrum.txt")
    assert table.shape == (101, 2), log
    assert table[0, 0] == pytest.approx(10) and table[-1, 0] == pytest.approx(1e6)
    assert table[40, 1] * 1e15 == pytest.approx(values["in_1khz_fa"], rel=1e-5)


@pytest.mark.parametrize("case", ["noise_no_source.spice", "noise_no_output.spice"])
def test_missing_source_or_output_prints_nothing(tmp_path, case):
    values, log = run_case(case, tmp_path)
    assert not set(values) & {*POINTS, "in_band_pa"}, log
    assert "no figure printed" in log
