"""Threshold crossings of sampled waveforms."""

import numpy as np

from measure.wave import MeasureError


def crossings(time, value, level, direction="rise"):
    """Times at which value crosses level, linearly interpolated.

    direction is "rise", "fall" or "both".
    """
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.shape != value.shape or time.ndim != 1:
        raise MeasureError("time and value must be one-dimensional arrays of equal length")
    if direction not in ("rise", "fall", "both"):
        raise MeasureError(f"unknown direction {direction!r}")
    above = value >= level
    change = np.flatnonzero(above[1:] != above[:-1])
    if direction == "rise":
        change = change[above[change + 1]]
    elif direction == "fall":
        change = change[~above[change + 1]]
    before, after = value[change], value[change + 1]
    share = (level - before) / (after - before)
    return time[change] + share * (time[change + 1] - time[change])


def first_crossing(time, value, level, direction="rise", after=None):
    """The first crossing after a given time; MeasureError if there is none."""
    found = crossings(time, value, level, direction)
    if after is not None:
        found = found[found > after]
    if found.size == 0:
        raise MeasureError(f"no {direction} crossing of {level:g}" + (f" after {after:g}" if after is not None else ""))
    return float(found[0])


def window_mean(time, value, start, stop):
    """Time average of value over [start, stop] by the trapezoid rule."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if not start < stop:
        raise MeasureError(f"empty averaging window {start:g} to {stop:g}")
    if start < time[0] or stop > time[-1]:
        raise MeasureError(f"averaging window {start:g} to {stop:g} lies outside the record {time[0]:g} to {time[-1]:g}")
    inner = (time > start) & (time < stop)
    t = np.concatenate(([start], time[inner], [stop]))
    v = np.concatenate(([np.interp(start, time, value)], value[inner], [np.interp(stop, time, value)]))
    return float(np.sum((v[1:] + v[:-1]) * np.diff(t)) / 2 / (stop - start))


def clock_slot(time, clock, level, least=16):
    """Period of the CLK record, the median spacing of its rising edges; fails on fewer than `least` edges."""
    rises = crossings(time, clock, level, "rise")
    if rises.size < least:
        raise MeasureError(f"only {rises.size} CLK edges in the record")
    return float(np.median(np.diff(rises)))
