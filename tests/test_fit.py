import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from photoamp import fit, spice  # noqa: E402

FREQUENCIES = np.logspace(3, 7, 81)


def wrdata(frequencies, values):
    return "".join(f" {f:.8e} {v.real:.8e} {f:.8e} {v.imag:.8e}\n" for f, v in zip(frequencies, values))


def two_pole(gain, first, second, frequencies=FREQUENCIES):
    s = 1j * frequencies
    return gain / ((1 + s / first) * (1 + s / second))


# reading

def write(tmp_path, text):
    path = tmp_path / "response.txt"
    path.write_text(text)
    return path


def test_response_reads_real_and_imaginary_parts(tmp_path):
    points = fit.read_response(write(tmp_path, " 1.0e+03 2.5e+00 1.0e+03 -1.5e-01 \n 2.0e+03 2.0e+00 2.0e+03 -3.0e-01\n"))
    assert points == [(1e3, complex(2.5, -0.15)), (2e3, complex(2.0, -0.3))]


@pytest.mark.parametrize("line", [
    " 1.0e+03 2.5e+00 1.0e+03\n",
    " 1.0e+03 2.5e+00 1.0e+03 -1.5e-0l\n",
    " 1.0e+03 nan 1.0e+03 -1.5e-01\n",
    " 1.0e+03 2.5e+00 2.0e+03 -1.5e-01\n",
    "",
])
def test_garbled_or_missing_response_fails(tmp_path, line):
    with pytest.raises(spice.SpiceError):
        fit.read_response(write(tmp_path, line + " 2.0e+03 2.0e+00 2.0e+03 -3.0e-01\n"))
    with pytest.raises(spice.SpiceError, match="cannot be read"):
        fit.read_response(tmp_path / "absent.txt")


# second-order sections

def test_two_real_poles_give_their_natural_frequency_and_q(tmp_path):
    points = fit.read_response(write(tmp_path, wrdata(FREQUENCIES, two_pole(16.6, 150e3, 600e3))))
    section = fit.fit_second_order(points, 1e3, 300e3)
    assert section["gain"] == pytest.approx(16.6, rel=1e-6)
    assert section["f0"] == pytest.approx(300e3, rel=1e-6)
    assert section["q"] == pytest.approx(0.4, rel=1e-6)


def test_complex_pair_is_recovered():
    values = fit.second_order(FREQUENCIES, 6.0, 1.3e6, 0.9)
    section = fit.fit_second_order(list(zip(FREQUENCIES, values)), 1e3, 1e6)
    assert section["gain"] == pytest.approx(6.0, rel=1e-6)
    assert section["f0"] == pytest.approx(1.3e6, rel=1e-6)
    assert section["q"] == pytest.approx(0.9, rel=1e-6)


def test_poles_twice_as_high_are_told_apart():
    low = fit.fit_second_order(list(zip(FREQUENCIES, two_pole(10, 100e3, 400e3))), 1e3, 300e3)
    high = fit.fit_second_order(list(zip(FREQUENCIES, two_pole(10, 200e3, 800e3))), 1e3, 300e3)
    assert high["f0"] / low["f0"] == pytest.approx(2.0, rel=1e-6)
    assert high["q"] == pytest.approx(low["q"], rel=1e-6)


def test_point_order_does_not_matter():
    points = list(zip(FREQUENCIES, two_pole(16.6, 150e3, 600e3)))
    assert fit.fit_second_order(points[::-1], 1e3, 300e3) == pytest.approx(fit.fit_second_order(points, 1e3, 300e3))


def test_rising_response_is_refused():
    s = 1j * FREQUENCIES / 100e3
    with pytest.raises(fit.FitError, match="stable"):
        fit.fit_second_order(list(zip(FREQUENCIES, 5 * (1 + s))), 1e3, 300e3)


def test_too_few_points_in_the_band_fail():
    points = list(zip(FREQUENCIES, two_pole(16.6, 150e3, 600e3)))
    with pytest.raises(fit.FitError, match="points"):
        fit.fit_second_order(points, 1e3, 1.2e3)


def test_repeated_frequency_fails():
    points = list(zip(FREQUENCIES, two_pole(16.6, 150e3, 600e3)))
    with pytest.raises(fit.FitError, match="twice"):
        fit.fit_second_order(points + points[:1], 1e3, 300e3)


# input impedance

def test_impedance_with_a_step_down_is_recovered():
    values = fit.first_order_impedance(FREQUENCIES, 4.8e3, 3.3e3, 200e3)
    impedance = fit.fit_impedance(list(zip(FREQUENCIES, values))[::-1], 1e3, 1e6)
    assert impedance["rin"] == pytest.approx(4.8e3, rel=1e-6)
    assert impedance["rin_hf"] == pytest.approx(3.3e3, rel=1e-6)
    assert impedance["fin"] == pytest.approx(200e3, rel=1e-6)


def test_impedance_that_rises_is_still_fitted_the_right_way_round():
    values = fit.first_order_impedance(FREQUENCIES, 2e3, 5e3, 50e3)
    impedance = fit.fit_impedance(list(zip(FREQUENCIES, values)), 1e3, 1e6)
    assert (impedance["rin"], impedance["rin_hf"]) == pytest.approx((2e3, 5e3), rel=1e-6)


# noise

def noise_points(white, corner, frequencies=(100.0, 1e3, 10e3)):
    return [(f, white * math.sqrt(1 + corner / f)) for f in frequencies]


def test_white_floor_and_corner_are_recovered():
    noise = fit.fit_noise(noise_points(235e-15, 300.0))
    assert noise["in_white"] == pytest.approx(235e-15, rel=1e-9)
    assert noise["f_corner"] == pytest.approx(300.0, rel=1e-9)


def test_noise_points_in_either_order():
    points = noise_points(235e-15, 3000.0)
    assert fit.fit_noise(points[::-1]) == pytest.approx(fit.fit_noise(points))
    assert fit.fit_noise(points)["f_corner"] == pytest.approx(3000.0, rel=1e-9)


@pytest.mark.parametrize("points", [
    [(100.0, 300e-15)],
    [(100.0, 300e-15), (1e3, -250e-15)],
    [(100.0, 300e-15), (1e3, float("nan"))],
    [(100.0, 300e-15), (100.0, 250e-15)],
])
def test_unusable_noise_points_fail(points):
    with pytest.raises(fit.FitError):
        fit.fit_noise(points)


def test_noise_falling_towards_low_frequency_is_refused():
    points = [(f, 235e-15 * math.sqrt(1 + f / 1e3)) for f in (100.0, 1e3, 10e3)]
    with pytest.raises(fit.FitError, match="1/f"):
        fit.fit_noise(points)


def test_contributions_come_out_in_quadrature():
    assert fit.without(5.0, [3.0]) == pytest.approx(4.0)
    with pytest.raises(fit.FitError):
        fit.without(3.0, [3.0, 1.0])
