"""Edges, windows and integrals of sampled waveforms on ngspice's uneven time steps."""

import numpy as np
from scipy.integrate import trapezoid

from .waves import MeasureError


def crossings(time, values, level, rising):
    """Times where values cross level going up (rising) or down, by linear interpolation."""
    above = values > level
    index = np.nonzero(above[1:] != above[:-1])[0]
    index = index[above[index + 1] == rising]
    start, end = values[index], values[index + 1]
    return time[index] + (level - start) * (time[index + 1] - time[index]) / (end - start)


def middle(values):
    return 0.5 * (np.min(values) + np.max(values))


def integral(time, values, start, stop):
    """The integral of values from start to stop, trapezoidal, with the ends interpolated."""
    if not time[0] <= start < stop <= time[-1]:
        raise MeasureError(f"window {start:.4g} s to {stop:.4g} s lies outside the run ({time[0]:.4g} s to {time[-1]:.4g} s)")
    inside = (time > start) & (time < stop)
    points = np.concatenate(([start], time[inside], [stop]))
    samples = np.concatenate(([sample(time, values, start)], values[inside], [sample(time, values, stop)]))
    return trapezoid(samples, points)


def mean(time, values, start, stop):
    return integral(time, values, start, stop) / (stop - start)


def extremes(time, values, start, stop):
    inside = (time >= start) & (time <= stop)
    if not np.any(inside):
        raise MeasureError(f"no sample between {start:.4g} s and {stop:.4g} s")
    chosen = values[inside]
    return np.min(chosen), np.max(chosen)


def sample(time, values, when):
    return np.interp(when, time, values)
