"""Known-answer tests of the Doppler record, the spectrum moments and the record driver."""

import math
import sys
from pathlib import Path

import numpy as np
import pytest

from spice import run_case

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "tools"))

from photoamp import doppler, spice  # noqa: E402
import doppler_record  # noqa: E402

RATE = 200e3


def tones(pairs, duration=0.1, rate=RATE):
    time = np.arange(int(round(duration * rate))) / rate
    return sum(amplitude * np.sin(2 * math.pi * frequency * time + 0.3) for amplitude, frequency in pairs)


def moments(value, rate=RATE, window="hann", band=doppler.BAND):
    frequency, density = doppler.power_spectrum(value, rate, window=window)
    return doppler.spectrum_moments(frequency, density, band)


# spectrum moments

@pytest.mark.parametrize("frequency", [3123.4, 12500.0, 31007.7])
def test_sine_gives_its_own_frequency(frequency):
    m0, m1 = moments(2e-9 * np.sin(2 * math.pi * frequency * np.arange(20000) / RATE) + 50e-9)
    assert m1 / m0 == pytest.approx(frequency, rel=2e-3)
    assert m0 == pytest.approx(2e-18, rel=0.02)


def test_two_tones_give_the_power_weighted_mean_in_either_order():
    low, high = 2e3, 30e3
    first = moments(tones([(3.0, low), (1.0, high)]))
    swapped = moments(tones([(1.0, low), (3.0, high)]))
    reordered = moments(tones([(1.0, high), (3.0, low)]))
    assert first[1] / first[0] == pytest.approx((9 * low + high) / 10, rel=2e-3)
    assert swapped[1] / swapped[0] == pytest.approx((low + 9 * high) / 10, rel=2e-3)
    assert reordered == pytest.approx(first, rel=1e-12)


@pytest.mark.parametrize("band", [(20.0, 40e3), (1e3, 5e3)])
def test_flat_band_gives_the_closed_form_first_moment(band):
    rms = 5e-9
    _, record = doppler.band_limited_record(50e-3, RATE, rms, dc=50e-9, band=band)
    exact = rms ** 2 * (band[0] + band[1]) / 2
    m0, m1 = moments(record, window="rectangular")
    assert m0 == pytest.approx(rms ** 2, rel=1e-9)
    assert m1 == pytest.approx(exact, rel=1e-9)
    assert moments(record)[1] == pytest.approx(exact, rel=0.03)


def test_moments_count_only_the_band():
    value = tones([(1.0, 10e3), (1.0, 60e3)])
    m0, m1 = moments(value)
    assert m1 / m0 == pytest.approx(10e3, rel=2e-3)
    assert m0 == pytest.approx(0.5, rel=0.02)


@pytest.mark.parametrize("value, rate, window", [
    (np.ones(8), RATE, "hann"),
    (np.append(np.ones(100), math.nan), RATE, "hann"),
    (np.ones(100), RATE, "flat top"),
])
def test_unusable_record_fails(value, rate, window):
    with pytest.raises(doppler.DopplerError):
        doppler.power_spectrum(value, rate, window=window)


def test_spectrum_without_band_bins_fails():
    frequency, density = doppler.power_spectrum(tones([(1.0, 1e3)], duration=1e-3), RATE)
    with pytest.raises(doppler.DopplerError, match="bins"):
        doppler.spectrum_moments(frequency, density, (20.0, 40.0))


# densities from .noise

def test_flat_density_gives_the_closed_form_moments():
    frequency = np.linspace(20.0, 40e3, 2000)
    m0, m1 = doppler.density_moments(frequency, np.full(frequency.size, 235e-15))
    assert m0 == pytest.approx(235e-15 ** 2 * (40e3 - 20.0), rel=1e-9)
    assert m1 == pytest.approx(235e-15 ** 2 * (40e3 ** 2 - 20.0 ** 2) / 2, rel=1e-9)


def test_flicker_density_over_a_wider_sweep():
    frequency = np.logspace(0, 5, 2001)
    m0, m1 = doppler.density_moments(frequency, np.sqrt(1e-26 / frequency))
    assert m0 == pytest.approx(1e-26 * math.log(40e3 / 20.0), rel=1e-3)
    assert m1 == pytest.approx(1e-26 * (40e3 - 20.0), rel=1e-9)


@pytest.mark.parametrize("frequency, amplitude", [
    ([40e3, 20.0], [1.0, 1.0]),
    ([20.0, 20e3], [1.0, 1.0]),
    ([30.0, 40e3], [1.0, 1.0]),
    ([20.0, 40e3], [1.0, -1.0]),
    ([20.0, 40e3], [1.0, math.nan]),
    ([20.0], [1.0]),
])
def test_unusable_density_fails(frequency, amplitude):
    with pytest.raises(doppler.DopplerError):
        doppler.density_moments(frequency, amplitude)


# record

def test_record_has_the_asked_level_and_no_power_outside_the_band():
    time, record = doppler.band_limited_record(50e-3, 1e6, 5e-9, dc=50e-9)
    assert time.size == 50000 and time[1] == pytest.approx(1e-6)
    assert np.mean(record) == pytest.approx(50e-9, rel=1e-9)
    assert np.std(record) == pytest.approx(5e-9, rel=1e-9)
    frequency, density = doppler.power_spectrum(record, 1e6, window="rectangular")
    inside = (frequency >= 20.0) & (frequency <= 40e3)
    assert np.sum(density[~inside]) < 1e-12 * np.sum(density)
    assert np.ptp(density[inside]) < 1e-6 * np.mean(density[inside])
    frequency, density = doppler.power_spectrum(record, 1e6)
    inside = (frequency >= 20.0) & (frequency <= 40e3)
    assert np.sum(density[~inside]) < 2e-3 * np.sum(density)


def test_same_seed_same_record_and_another_seed_another():
    _, first = doppler.band_limited_record(10e-3, RATE, 5e-9, seed=1)
    _, again = doppler.band_limited_record(10e-3, RATE, 5e-9, seed=1)
    _, other = doppler.band_limited_record(10e-3, RATE, 5e-9, seed=2)
    assert np.array_equal(first, again)
    assert abs(np.corrcoef(first, other)[0, 1]) < 0.2


@pytest.mark.parametrize("duration, rate, rms, band", [
    (10.5e-6, RATE, 5e-9, doppler.BAND),
    (10e-3, 60e3, 5e-9, doppler.BAND),
    (10e-3, RATE, 0.0, doppler.BAND),
    (10e-3, RATE, 5e-9, (40e3, 20.0)),
])
def test_record_that_cannot_be_made_fails(duration, rate, rms, band):
    with pytest.raises(doppler.DopplerError):
        doppler.band_limited_record(duration, rate, rms, band=band)


def test_pwl_source_holds_every_sample_and_closes_the_period():
    time, record = doppler.band_limited_record(1e-3, RATE, 5e-9, dc=50e-9)
    lines = doppler.pwl_source("isignal", "vdd", "light", time, record, ac=1).splitlines()
    assert lines[0] == f"isignal vdd light dc {record[0]:.9e} ac 1 pwl("
    points = np.array([[float(field) for field in line.strip("+) ").split()] for line in lines[1:]])
    assert points.shape == (time.size + 1, 2)
    assert np.allclose(points[:-1, 0], time, rtol=0, atol=1e-15)
    assert np.allclose(points[:-1, 1], record, rtol=1e-8, atol=0)
    assert points[-1] == pytest.approx([1e-3, record[0]], rel=1e-8)
    assert lines[-1].endswith(")")


def test_interpolation_weight_matches_a_linearly_joined_tone():
    rate, fine, frequency = 100e3, 10e6, 30e3
    count = 1000
    coarse = np.sin(2 * math.pi * frequency * np.arange(count) / rate)
    joined = np.interp(np.arange(count * 100) / fine, np.arange(count + 1) / rate, np.append(coarse, coarse[0]))
    spectrum = np.abs(np.fft.rfft(joined)) ** 2
    sampled = np.abs(np.fft.rfft(coarse)) ** 2
    tone = int(frequency * count / rate)
    ratio = spectrum[tone] / 100 ** 2 / sampled[tone]
    assert ratio == pytest.approx(doppler.interpolation_weight(frequency, rate), rel=2e-4)
    assert doppler.interpolation_weight(frequency, rate) == pytest.approx(0.542, abs=0.005)


# reading and resampling ngspice output

def test_wrdata_reads_the_scale_and_each_vector(tmp_path):
    path = tmp_path / "two.txt"
    path.write_text(" 0.0e+00 1.0e-09 0.0e+00 2.0e-06 \n 1.0e-06 3.0e-09 1.0e-06 4.0e-06 \n")
    scale, (first, second) = spice.read_wrdata(path, 2)
    assert list(scale) == [0.0, 1e-6]
    assert list(first) == [1e-9, 3e-9]
    assert list(second) == [2e-6, 4e-6]


@pytest.mark.parametrize("text", [
    "",
    " 0.0e+00 1.0e-09 \n",
    " 0.0e+00 1.0e-09 0.0e+00 \n 1.0e-06 3.0e-09 1.0e-06 \n",
    " 0.0e+00 1.0e-09 0.0e+00 2.0e-06 \n 1.0e-06 3.0e-0g 1.0e-06 4.0e-06 \n",
    " 0.0e+00 1.0e-09 0.0e+00 2.0e-06 \n 1.0e-06 nan 1.0e-06 4.0e-06 \n",
    " 0.0e+00 1.0e-09 0.0e+00 2.0e-06 \n 1.0e-06 3.0e-09 2.0e-06 4.0e-06 \n",
    " 1.0e-06 1.0e-09 1.0e-06 2.0e-06 \n 0.0e+00 3.0e-09 0.0e+00 4.0e-06 \n",
])
def test_garbled_wrdata_fails(tmp_path, text):
    path = tmp_path / "garbled.txt"
    path.write_text(text)
    with pytest.raises(spice.SpiceError):
        spice.read_wrdata(path, 2)


def test_missing_wrdata_fails(tmp_path):
    with pytest.raises(spice.SpiceError, match="cannot be read"):
        spice.read_wrdata(tmp_path / "absent.txt", 1)


def test_resampling_an_uneven_run_is_exact_for_a_ramp():
    time = np.sort(np.concatenate([np.linspace(0, 1e-3, 301), [1.234e-4, 5.5e-4, 5.5e-4]]))
    grid, value = doppler.resample(time, 2 * time + 1, 100e3, 0.0, 100)
    assert grid[1] == pytest.approx(1e-5)
    assert np.allclose(value, 2 * grid + 1, rtol=1e-12)


@pytest.mark.parametrize("time, count", [
    (np.linspace(0, 1e-3, 101), 102),
    (np.linspace(0, 1e-3, 11), 100),
    (np.linspace(1e-3, 0, 301), 100),
])
def test_resampling_a_short_coarse_or_backward_run_fails(time, count):
    with pytest.raises(doppler.DopplerError):
        doppler.resample(time, np.zeros(time.size), 100e3, 0.0, count)


# through ngspice

@pytest.mark.parametrize("frequency", [5e3, 15e3])
def test_ngspice_sine_through_uneven_steps(tmp_path, frequency):
    _, log = run_case("doppler_sine.spice", tmp_path, {"frequency": f"{frequency:g}"})
    time, (voltage,) = spice.read_wrdata(tmp_path / "sine.txt", 1)
    assert np.ptp(np.diff(time)) > 1e-7, log
    _, value = doppler.resample(time, voltage, RATE, 0.0, 2000)
    m0, m1 = moments(value, window="rectangular")
    assert m1 / m0 == pytest.approx(frequency, rel=1e-3)
    assert m0 == pytest.approx(0.5, rel=1e-3)


def test_ngspice_record_through_rc_matches_its_response(tmp_path):
    rate, pole = 400e3, 20e3
    time, record = doppler.band_limited_record(10e-3, rate, 5e-9, dc=50e-9, seed=3)
    (tmp_path / "record.spice").write_text(doppler.pwl_source("isignal", "0", "light", time, record))
    _, log = run_case("doppler_rc.spice", tmp_path)
    scale, (current, voltage) = spice.read_wrdata(tmp_path / "rc.txt", 2)
    _, current = doppler.resample(scale, current, rate, 0.0, time.size)
    _, voltage = doppler.resample(scale, voltage, rate, 0.0, time.size)
    assert np.allclose(current, record, rtol=0, atol=1e-15), log

    frequency, density_in = doppler.power_spectrum(current, rate, window="rectangular")
    _, density_out = doppler.power_spectrum(voltage / 1e3, rate, window="rectangular")
    weight = doppler.interpolation_weight(frequency, rate)
    _, m1_in = doppler.spectrum_moments(frequency, density_in * weight)
    _, m1_out = doppler.spectrum_moments(frequency, density_out)
    response = 1 / (1 + (frequency / pole) ** 2)
    _, expected = doppler.spectrum_moments(frequency, density_in * weight * response)
    assert m1_out / m1_in == pytest.approx(expected / m1_in, rel=2e-3)

    # without the weight the same run reads about 2 % high, which the tolerance above catches
    _, unweighted = doppler.spectrum_moments(frequency, density_in)
    assert abs(m1_out / unweighted - expected / m1_in) > 0.01 * expected / m1_in


def test_ngspice_run_without_its_output_fails(tmp_path):
    _, log = run_case("doppler_no_output.spice", tmp_path)
    with pytest.raises(spice.SpiceError):
        spice.read_wrdata(tmp_path / "missing.txt", 1)


# record driver

def test_driver_refuses_an_unknown_corner():
    with pytest.raises(doppler_record.RecordError, match="nom"):
        doppler_record.card_folders(["nom=/tmp"])


def test_driver_takes_one_folder_or_one_per_corner(tmp_path):
    folders = doppler_record.card_folders([str(tmp_path), f"ff_hot={tmp_path / 'fast'}"])
    assert folders == {"tt": tmp_path, "ss_cold": tmp_path, "ff_hot": tmp_path / "fast"}
    assert doppler_record.card_folders([])["tt"] == doppler_record.DEFAULT_RUN


def test_driver_fails_on_a_missing_card(tmp_path):
    with pytest.raises(doppler_record.RecordError, match="model_card.spice is missing"):
        doppler_record.card_files(tmp_path, "tt")


@pytest.mark.parametrize("text", ["", ".model amp photoamp_model vsg=0.55\n",
                                  ".model amp photoamp_model gain=9.9e+O1\n",
                                  "* not a card\ngain=99\n"])
def test_driver_fails_on_a_garbled_card(tmp_path, text):
    card = tmp_path / "model_card.spice"
    card.write_text(text)
    with pytest.raises(doppler.SpiceError):
        doppler_record.card_parameters(card)


def test_driver_reads_every_parameter_of_a_card(tmp_path):
    card = tmp_path / "model_card.spice"
    card.write_text(".model amp photoamp_model vsg=5.5e-01 gain=9.94e+01 i0=5.18e-06\n")
    assert doppler_record.card_parameters(card) == {"vsg": 0.55, "gain": 99.4, "i0": 5.18e-6}


def test_driver_writes_what_failed_and_exits_non_zero(tmp_path):
    output = tmp_path / "doppler.txt"
    assert doppler_record.main([str(tmp_path / "absent"), "--output", str(output)]) == 1
    lines = output.read_text().splitlines()
    assert lines[0].startswith("# Verilog-A model of the channel, from python3 tools/doppler_record.py")
    for corner in doppler_record.CORNERS:
        assert any(line.startswith(f"{corner}.failed = ") and "model_card.spice is missing" in line
                   for line in lines)
        assert not any(line.startswith(f"{corner}.m1_ratio") for line in lines)
