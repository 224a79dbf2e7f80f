"""Doppler-like records and the first moment of a power spectrum or a noise density."""

import math

import numpy as np

from photoamp.spice import SpiceError

BAND = (20.0, 40e3)


class DopplerError(SpiceError):
    """A record, a run output or a spectrum that the moments cannot use."""


# record

def band_limited_record(duration, rate, rms, dc=0.0, band=BAND, seed=1):
    """Uniform samples of a random-phase multisine on a DC level.

    Every DFT bin of the record inside the band gets the same magnitude and a seeded random
    phase, so the spectrum is flat in band with no power outside it, and the record repeats
    exactly after its duration. The samples are scaled to the asked rms about the DC level.
    """
    count = int(round(duration * rate))
    if count < 16:
        raise DopplerError(f"{duration:g} s at {rate:g} Hz gives {count} samples; 16 are needed")
    if not math.isclose(count / rate, duration, rel_tol=1e-9):
        raise DopplerError(f"{duration:g} s at {rate:g} Hz is not a whole number of samples")
    if not 0 < band[0] < band[1] < rate / 2:
        raise DopplerError(f"band {band[0]:g} to {band[1]:g} Hz does not fit under {rate / 2:g} Hz")
    if rms <= 0:
        raise DopplerError(f"rms {rms:g} is not positive")
    frequency = np.fft.rfftfreq(count, 1 / rate)
    inside = (frequency >= band[0]) & (frequency <= band[1])
    if inside.sum() < 2:
        raise DopplerError(f"{duration:g} s resolves fewer than two bins in the band")
    generator = np.random.default_rng(seed)
    phase = generator.uniform(0, 2 * math.pi, inside.sum())
    bins = np.zeros(frequency.size, dtype=complex)
    bins[inside] = np.exp(1j * phase)
    signal = np.fft.irfft(bins, count)
    signal *= rms / math.sqrt(np.mean(signal ** 2))
    time = np.arange(count) / rate
    return time, dc + signal


def pwl_source(name, positive, negative, time, value, ac=None):
    """An ngspice current source that follows the record, one point a continuation line.

    The record's first value is repeated one sample after its end, so the source holds a
    whole period and the last segment does not step.
    """
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.size < 2 or time.size != value.size:
        raise DopplerError("a PWL source needs at least two times and one value for each")
    step = time[1] - time[0]
    if not np.allclose(np.diff(time), step, rtol=1e-9, atol=0):
        raise DopplerError("the record is not uniformly sampled")
    first = f"{name} {positive} {negative} dc {value[0]:.9e}"
    if ac is not None:
        first += f" ac {ac:g}"
    lines = [first + " pwl("]
    lines += [f"+ {t:.9e} {v:.9e}" for t, v in zip(time, value)]
    lines += [f"+ {time[-1] + step:.9e} {value[0]:.9e})"]
    return "\n".join(lines) + "\n"


def interpolation_weight(frequency, rate):
    """Power response of linear interpolation between samples taken at rate.

    A PWL source delivers its samples joined by straight lines, whose spectrum in band is the
    sampled one times sinc(f / rate) ** 4 (0.5 % down at 40 kHz for 1 MHz samples).
    """
    return np.sinc(np.asarray(frequency, dtype=float) / rate) ** 4


# resampling ngspice output

def resample(time, value, rate, start, count, name="transient"):
    """count samples of value at start + n / rate, interpolated linearly.

    ngspice steps unevenly, so the run must cover the grid and step no coarser than it, or
    the interpolation would smooth away the top of the band. A run driven by a PWL source on
    the same grid has a point at every grid time, and then the interpolation is exact.
    """
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.size != value.size or time.size < 2:
        raise DopplerError(f"{name} has {time.size} times and {value.size} values")
    if np.any(np.diff(time) < 0):
        raise DopplerError(f"{name} has a time that runs backwards")
    grid = start + np.arange(count) / rate
    tolerance = 1e-6 / rate
    if time[0] > grid[0] + tolerance or time[-1] < grid[-1] - tolerance:
        raise DopplerError(f"{name} runs from {time[0]:g} to {time[-1]:g} s, short of "
                           f"{grid[0]:g} to {grid[-1]:g} s")
    inside = (time >= grid[0] - 1 / rate) & (time <= grid[-1] + 1 / rate)
    widest = np.max(np.diff(time[inside])) if inside.sum() > 1 else math.inf
    if widest > 1.01 / rate:
        raise DopplerError(f"{name} steps {widest:g} s, coarser than the {1 / rate:g} s grid")
    # A breakpoint can repeat a time; the later point is the one after the corner.
    keep = np.append(np.diff(time) > 0, True)
    return grid, np.interp(grid, time[keep], value[keep])


# spectra

def power_spectrum(value, rate, segment=None, window="hann"):
    """One-sided power density of value, Welch's average of windowed segments.

    Segments overlap by half and lose their own mean first, so a DC level leaks nothing.
    The density integrates to the variance of the record. A rectangular window suits only a
    record that holds whole periods of its signal, where it gives every bin exactly.
    """
    value = np.asarray(value, dtype=float)
    segment = value.size if segment is None else int(segment)
    if segment < 16 or value.size < segment:
        raise DopplerError(f"{value.size} samples cannot fill a segment of {segment}")
    if not np.all(np.isfinite(value)):
        raise DopplerError("the record holds a value out of range")
    if window == "hann":
        window = np.hanning(segment + 1)[:segment]
    elif window == "rectangular":
        window = np.ones(segment)
    else:
        raise DopplerError(f"no window called {window!r}")
    hop = max(segment // 2, 1)
    starts = range(0, value.size - segment + 1, hop)
    total = np.zeros(segment // 2 + 1)
    for start in starts:
        piece = value[start:start + segment]
        total += np.abs(np.fft.rfft((piece - piece.mean()) * window)) ** 2
    density = total / len(starts) / (rate * np.sum(window ** 2))
    if segment % 2:
        density[1:] *= 2
    else:
        density[1:-1] *= 2
    return np.fft.rfftfreq(segment, 1 / rate), density


def spectrum_moments(frequency, density, band=BAND):
    """M0 and M1 of a uniformly spaced one-sided density over the band, bin by bin."""
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    if frequency.size != density.size or frequency.size < 2:
        raise DopplerError("a spectrum needs a density at each of two or more frequencies")
    spacing = frequency[1] - frequency[0]
    if spacing <= 0 or not np.allclose(np.diff(frequency), spacing, rtol=1e-9, atol=0):
        raise DopplerError("the spectrum is not uniformly spaced")
    inside = (frequency >= band[0]) & (frequency <= band[1])
    if inside.sum() < 2:
        raise DopplerError(f"the spectrum has {inside.sum()} bins from {band[0]:g} to {band[1]:g} Hz")
    if not np.all(np.isfinite(density[inside])) or np.any(density[inside] < 0):
        raise DopplerError("the spectrum holds a density that is negative or out of range")
    m0 = float(np.sum(density[inside]) * spacing)
    m1 = float(np.sum(frequency[inside] * density[inside]) * spacing)
    return m0, m1


def density_moments(frequency, amplitude, band=BAND):
    """M0 and M1 over the band of a density given per root hertz (as ngspice prints
    inoise_spectrum), by the trapezoid rule in frequency on the squared density.

    The points must reach both band edges. The band edges that fall between two points get
    a square interpolated linearly.
    """
    frequency = np.asarray(frequency, dtype=float)
    amplitude = np.asarray(amplitude, dtype=float)
    if frequency.size != amplitude.size or frequency.size < 2:
        raise DopplerError("a density needs a value at each of two or more frequencies")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(amplitude))):
        raise DopplerError("the density holds a value out of range")
    if np.any(np.diff(frequency) <= 0):
        raise DopplerError("the density's frequencies do not rise")
    if np.any(amplitude < 0):
        raise DopplerError("the density is negative")
    low, high = band
    if frequency[0] > low * (1 + 1e-9) or frequency[-1] < high * (1 - 1e-9):
        raise DopplerError(f"the density runs from {frequency[0]:g} to {frequency[-1]:g} Hz, short of "
                           f"{low:g} to {high:g} Hz")
    power = amplitude ** 2
    inner = (frequency > low) & (frequency < high)
    points = np.concatenate([[low], frequency[inner], [high]])
    values = np.concatenate([[np.interp(low, frequency, power)], power[inner], [np.interp(high, frequency, power)]])
    m0 = float(np.sum((values[1:] + values[:-1]) / 2 * np.diff(points)))
    weighted = points * values
    m1 = float(np.sum((weighted[1:] + weighted[:-1]) / 2 * np.diff(points)))
    return m0, m1
