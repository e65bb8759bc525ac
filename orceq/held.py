"""Held common mode through a sleep."""

import numpy as np


def _record(time, value):
    time = np.asarray(time, float)
    value = np.asarray(value, float)
    if time.shape != value.shape or time.ndim != 1 or len(time) < 2:
        raise ValueError("time and value must be equal-length records of 2 or more samples")
    if not np.all(np.isfinite(value)) or np.any(np.diff(time) <= 0):
        raise ValueError("record holds a non-finite value or time that does not rise")
    return time, value


def _active_level(time, value, active):
    awake = (time >= active[0]) & (time <= active[1])
    if np.count_nonzero(awake) < 2:
        raise ValueError("fewer than 2 samples in the active window")
    return value[awake].mean()


def held_deviation(time, value, active, sleep):
    """Return (largest |value - active mean|, its time) over the sleep.

    active and sleep are (first, last) windows in s; the active mean is taken over active.
    """
    time, value = _record(time, value)
    for first, last in (active, sleep):
        if not time[0] <= first < last <= time[-1]:
            raise ValueError(f"window {first:.4g} to {last:.4g} s lies outside the record")
    level = _active_level(time, value, active)

    # find the largest deviation in the sleep
    asleep = (time >= sleep[0]) & (time <= sleep[1])
    if np.count_nonzero(asleep) < 2:
        raise ValueError("fewer than 2 samples in the sleep window")
    deviation = np.abs(value[asleep] - level)
    index = int(np.argmax(deviation))
    return float(deviation[index]), float(time[asleep][index])


def held_at(time, value, active, moment):
    """Return |value - active mean| at moment, interpolated between samples."""
    time, value = _record(time, value)
    if not time[0] <= active[0] < active[1] < moment <= time[-1]:
        raise ValueError(f"active window and moment {moment:.4g} s are out of order or outside the record")
    level = _active_level(time, value, active)
    return float(abs(np.interp(moment, time, value) - level))
