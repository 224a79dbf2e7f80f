"""Wake of a sleeping channel, from a transient record and the awake operating point."""

import math

import numpy as np

from photoamp import settle
from photoamp.spice import SpiceError

BAND = 0.01
WINDOW = 100e-6
DRIFT = 0.2


class WakeError(SpiceError):
    """A record that the wake measurement cannot use."""


class Unsettled(WakeError):
    """A record whose output has not settled by its end."""


def checked_record(time, series):
    return settle.checked_record(time, series, WakeError)


def wake_time(time, output, edge, final, band=BAND, window=WINDOW, drift=DRIFT):
    """Time from the edge to the output's last sample outside band * |final| around final.
    The record must go on for a window after the edge that it still checks, and the output's
    spread over that last window must stay under drift times the band: a tail that still
    moves there has not settled, whatever final says."""
    time, (output,) = checked_record(time, [output])
    if not math.isfinite(final) or final == 0:
        raise WakeError(f"the final value {final!r} gives no band")
    if not time[0] < edge < time[-1] - window:
        raise WakeError(f"the edge at {edge:g} s leaves no window of {window:g} s before the record ends "
                        f"at {time[-1]:g} s")
    width = band * abs(final)
    last = time >= time[-1] - window
    spread = float(output[last].max() - output[last].min())
    if spread > drift * width:
        raise Unsettled(f"the output still moves by {spread:.3g} A over the last {window * 1e6:g} us, "
                        f"more than {drift:g} of the {width:.3g} A band")
    after = time > edge
    outside = after & (np.abs(output - final) > width)
    if not outside.any():
        raise WakeError("the output never leaves the band after the edge, so the record did not start asleep")
    late = time[outside][-1]
    if late >= time[-1] - window:
        raise Unsettled(f"the output is outside the band at {late:g} s, in the record's last window")
    return float(late - edge)


def wake_figure(time, output, edge, final):
    """The wake time, or the record's length after the edge with the reason when the output has
    not settled by then: a wake that the record cannot time is at least that long."""
    try:
        return wake_time(time, output, edge, final), ""
    except Unsettled as reason:
        time, _ = checked_record(time, [output])
        return float(time[-1] - edge), str(reason)


def crossing(time, trace, edge, level):
    """First time after the edge at which the trace rises through level from below it."""
    time, (trace,) = checked_record(time, [trace])
    below = np.nonzero((time > edge) & (trace < level))[0]
    if len(below):
        above = np.nonzero((np.arange(len(time)) > below[0]) & (trace >= level))[0]
        if len(above):
            index = above[0]
            t0, t1, v0, v1 = time[index - 1], time[index], trace[index - 1], trace[index]
            return float(t0 + (level - v0) * (t1 - t0) / (v1 - v0))
    raise WakeError(f"the trace never rises through {level:g} after {edge:g} s")


def value_at(time, trace, moment):
    time, (trace,) = checked_record(time, [trace])
    if not time[0] <= moment <= time[-1]:
        raise WakeError(f"{moment:g} s lies outside the record")
    return float(np.interp(moment, time, trace))


def worst(values):
    """The largest of a mapping's values and its key."""
    if not values:
        raise WakeError("no wake to compare")
    for key, value in values.items():
        if not math.isfinite(value):
            raise WakeError(f"the wake of {key} is not finite")
    key = max(values, key=lambda name: values[name])
    return values[key], key
