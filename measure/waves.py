"""Crossing times on sampled waveforms, with thresholds that follow the (bounced) rails."""

import numpy as np


def crossings(t, v, level, direction=0, start=-np.inf, stop=np.inf):
    """Times in [start, stop) where v crosses level (an array or a number), linearly interpolated.
    direction: +1 rising, -1 falling, 0 both."""
    d = np.asarray(v, float) - np.broadcast_to(level, np.shape(v))
    above = d > 0
    k = np.nonzero(above[1:] != above[:-1])[0]
    if direction > 0:
        k = k[above[k + 1]]
    elif direction < 0:
        k = k[~above[k + 1]]
    frac = d[k] / (d[k] - d[k + 1])
    times = t[k] + frac * (t[k + 1] - t[k])
    return times[(times >= start) & (times < stop)]


def first(t, v, level, direction, start, stop=np.inf):
    found = crossings(t, v, level, direction, start, stop)
    return found[0] if found.size else None


def last(t, v, level, direction, start, stop=np.inf):
    found = crossings(t, v, level, direction, start, stop)
    return found[-1] if found.size else None


def at(t, v, time):
    return float(np.interp(time, t, v))


def rail_level(lo, hi, fraction):
    """The level at a fraction of the swing between the two (possibly bounced) rails."""
    return np.asarray(lo) + fraction * (np.asarray(hi) - np.asarray(lo))
