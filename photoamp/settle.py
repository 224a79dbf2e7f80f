"""Settling of the pair's outputs after the select switches change, from a transient record."""

import math

import numpy as np

from photoamp.spice import SpiceError

WINDOW = 20e-6
BAND = 0.01


class SettleError(SpiceError):
    """A record or an event list that the settling measurement cannot use."""


def checked_record(time, series, error=SettleError):
    """Time and traces of a record as arrays, once time runs forwards and every trace is as
    long as it and finite."""
    time = np.asarray(time, dtype=float)
    series = [np.asarray(values, dtype=float) for values in series]
    if time.ndim != 1 or len(time) < 2 or np.any(np.diff(time) <= 0):
        raise error("the record's time does not run forwards")
    if any(values.shape != time.shape for values in series):
        raise error("a trace of the record is not as long as its time")
    if not all(np.all(np.isfinite(values)) for values in [time, *series]):
        raise error("the record holds a value that is not finite")
    return time, series


def window_mean(time, values, start, stop):
    """Time average of values over [start, stop], with the ends interpolated."""
    if not (time[0] <= start < stop <= time[-1]):
        raise SettleError(f"window {start:g} to {stop:g} s lies outside the record ({time[0]:g} to {time[-1]:g} s)")
    inside = (time > start) & (time < stop)
    t = np.concatenate(([start], time[inside], [stop]))
    v = np.concatenate(([np.interp(start, time, values)], values[inside], [np.interp(stop, time, values)]))
    return float(np.trapezoid(v, t) / (stop - start))


def measure(time, outputs, events, window=WINDOW, band=BAND):
    """Each event's figures. events is a list of (time, moved), where moved holds the indices
    of the outputs whose channel took another diode at that time. The level before an event
    is the mean over the window before it, the level after is the mean over the window that
    ends at the next event (or the record's end). A moved output's settling time runs from
    the event to its last sample outside the band around the level after; its peak is its
    largest distance from that level. A held output's excursion is its largest distance from
    the level before."""
    time, outputs = checked_record(time, outputs)
    edges = [edge for edge, _ in events]
    if not edges or any(later - earlier <= 2 * window for earlier, later in zip(edges, edges[1:])):
        raise SettleError("events must be apart by more than two windows")
    ends = edges[1:] + [time[-1]]
    if ends[-1] - edges[-1] <= 2 * window:
        raise SettleError("the record ends within two windows of the last event")

    figures = []
    for (edge, moved), end in zip(events, ends):
        if any(index not in range(len(outputs)) for index in moved):
            raise SettleError(f"event at {edge:g} s moves an output that the record lacks")
        after = (time > edge) & (time <= end)
        result = {"time": edge, "settle": {}, "peak": {}, "excursion": {}}
        for index, values in enumerate(outputs):
            before = window_mean(time, values, edge - window, edge)
            level = window_mean(time, values, end - window, end)
            if index in moved:
                distance = np.abs(values - level)
                outside = after & (distance > band * abs(level))
                result["settle"][index] = float(time[outside][-1] - edge) if outside.any() else 0.0
                result["peak"][index] = float(distance[after].max())
            else:
                result["excursion"][index] = float(np.abs(values[after] - before).max())
        figures.append(result)
    return figures


def worst(figures, kind):
    """The largest figure of one kind over every event and output, and where it is, as
    (value, event index, output index); None when no event has that kind."""
    found = None
    for number, result in enumerate(figures):
        for index, value in result[kind].items():
            if not math.isfinite(value):
                raise SettleError(f"{kind} of output {index} at event {number} is not finite")
            if found is None or value > found[0]:
                found = (value, number, index)
    return found
