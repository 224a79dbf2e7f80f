"""Fits of block responses and noise for the channel's behavioural model."""

import math

import numpy as np

from photoamp.spice import SpiceError, read_wrdata


class FitError(SpiceError):
    """A response or a spectrum that the fit cannot use."""


# reading

def read_response(path, name=None):
    """Points (frequency, complex value) from a wrdata file of a real and an imaginary vector."""
    frequency, (real, imaginary) = read_wrdata(path, 2, name)
    return [(float(f), complex(re, im)) for f, re, im in zip(frequency, real, imaginary)]


def _band(points, low, high, needed, name):
    chosen = sorted((f, value) for f, value in points if low <= f <= high)
    frequencies = [f for f, _ in chosen]
    if len(set(frequencies)) != len(frequencies):
        raise FitError(f"{name} gives one frequency twice")
    if any(f <= 0 for f in frequencies):
        raise FitError(f"{name} has a frequency at or below zero")
    if len(chosen) < needed:
        raise FitError(f"{name} has {len(chosen)} points from {low:g} to {high:g} Hz; {needed} are needed")
    frequency = np.array(frequencies)
    value = np.array([value for _, value in chosen])
    return frequency, value


def _solve(columns, target):
    # Real and imaginary parts of each complex equation are stacked into one real system.
    matrix = np.column_stack(columns)
    stacked = np.vstack([matrix.real, matrix.imag])
    right = np.concatenate([target.real, target.imag])
    solution, _, rank, _ = np.linalg.lstsq(stacked, right, rcond=None)
    if rank < matrix.shape[1] or not np.all(np.isfinite(solution)):
        raise FitError("the fit is singular")
    return solution


# transfer functions

def second_order(frequency, gain, f0, q):
    """gain / (1 + s/(w0 q) + (s/w0)^2) at the given frequencies."""
    s = 1j * np.asarray(frequency, dtype=float) / f0
    return gain / (1 + s / q + s * s)


def fit_second_order(points, low, high, name="response"):
    """Gain, natural frequency and quality factor of H = G / (1 + a1 s + a2 s^2).

    Levy's linearisation H = G - a1 s H - a2 s^2 H is solved by least squares, with s
    normalised to the band's top so that the columns are of one size.
    """
    frequency, value = _band(points, low, high, 4, name)
    s = 1j * frequency / high
    gain, a1, a2 = _solve([np.ones_like(s), -s * value, -s * s * value], value)
    if gain <= 0 or a1 <= 0 or a2 <= 0:
        raise FitError(f"{name} does not fit a stable second-order low pass (G={gain:g}, a1={a1:g}, a2={a2:g})")
    f0 = high / math.sqrt(a2)
    q = math.sqrt(a2) / a1
    return {"gain": float(gain), "f0": float(f0), "q": float(q)}


def first_order_impedance(frequency, r_dc, r_hf, f_pole):
    """r_hf + (r_dc - r_hf) / (1 + s/wp) at the given frequencies."""
    s = 1j * np.asarray(frequency, dtype=float) / f_pole
    return r_hf + (r_dc - r_hf) / (1 + s)


def fit_impedance(points, low, high, name="impedance"):
    """DC resistance, high-frequency resistance and pole of Z = (b0 + b1 s) / (1 + a s)."""
    frequency, value = _band(points, low, high, 3, name)
    s = 1j * frequency / high
    b0, b1, a = _solve([np.ones_like(s), s, -s * value], value)
    if b0 <= 0 or a <= 0:
        raise FitError(f"{name} does not fit a first-order impedance (b0={b0:g}, a={a:g})")
    r_hf = b1 / a
    if r_hf < 0:
        raise FitError(f"{name} falls below zero at high frequency ({r_hf:g} Ohm)")
    return {"rin": float(b0), "rin_hf": float(r_hf), "fin": float(high / a)}


# noise

def fit_noise(points, name="noise"):
    """White density and 1/f corner of S(f) = Sw (1 + fc/f), from (frequency, density) points.

    The power densities are fitted by least squares with each point weighted by its own value,
    so the white floor is not swamped by the low-frequency points.
    """
    frequencies = [f for f, _ in points]
    if len(set(frequencies)) != len(frequencies):
        raise FitError(f"{name} gives one frequency twice")
    if len(points) < 2:
        raise FitError(f"{name} has {len(points)} points; two are needed")
    for f, density in points:
        if not (math.isfinite(f) and math.isfinite(density)) or f <= 0 or density <= 0:
            raise FitError(f"{name} has an unusable point ({f!r} Hz, {density!r})")
    frequency = np.array(frequencies, dtype=float)
    power = np.array([density for _, density in points], dtype=float) ** 2
    weight = 1 / power
    matrix = np.column_stack([weight, weight / frequency])
    (white, flicker), _, rank, _ = np.linalg.lstsq(matrix, np.ones_like(power), rcond=None)
    if rank < 2 or white <= 0 or flicker < 0:
        raise FitError(f"{name} does not fit a white floor with a 1/f part (Sw={white:g}, Sw*fc={flicker:g})")
    return {"in_white": math.sqrt(white), "f_corner": float(flicker / white)}


def without(total, parts, name="noise"):
    """A density with some of its uncorrelated contributions taken out."""
    rest = total * total - sum(part * part for part in parts)
    if not math.isfinite(rest) or rest <= 0:
        raise FitError(f"{name}: the removed contributions reach the total")
    return math.sqrt(rest)
