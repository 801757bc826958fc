"""Figures read off a transient."""

import numpy as np

from .table import MeasureError


def settling_time(time, value, band, final=None):
    """The time after which the waveform stays within `band` of its final value (the last sample by default)."""
    time, value = np.asarray(time, float), np.asarray(value, float)
    if time.shape != value.shape or time.size < 2:
        raise MeasureError("a waveform needs as many values as times, two at least")
    if np.any(np.diff(time) < 0):
        raise MeasureError("the times of a waveform must not fall")
    if not band > 0:
        raise MeasureError("the settling band must be positive")
    final = value[-1] if final is None else final
    outside = np.nonzero(np.abs(value - final) > band)[0]
    if outside.size == 0:
        return float(time[0])
    if outside[-1] == time.size - 1:
        raise MeasureError("the waveform is still outside the band at its end")
    return float(time[outside[-1] + 1])


def crossings(time, value, level, rising=True, start=None):
    """Interpolated times at which the waveform passes `level`, upward or downward, at or after `start`."""
    time, value = np.asarray(time, float), np.asarray(value, float)
    if time.shape != value.shape or time.size < 2:
        raise MeasureError("a waveform needs as many values as times, two at least")
    level = np.broadcast_to(np.asarray(level, float), time.shape)
    above = value > level
    index = np.nonzero(above[1:] & ~above[:-1] if rising else ~above[1:] & above[:-1])[0]
    difference = value - level
    share = difference[index] / (difference[index] - difference[index + 1])
    times = time[index] + share * (time[index + 1] - time[index])
    return times if start is None else times[times >= start]


def first_crossing(time, value, level, rising=True, start=None):
    times = crossings(time, value, level, rising, start)
    if times.size == 0:
        edge = "rise" if rising else "fall"
        raise MeasureError(f"no {edge} through {np.mean(level):.4g} after {start or 0:.4g} s")
    return float(times[0])


def value_at(time, value, when):
    time = np.asarray(time, float)
    if not time[0] <= when <= time[-1]:
        raise MeasureError(f"{when:.4g} s lies outside the run, {time[0]:.4g} to {time[-1]:.4g} s")
    return float(np.interp(when, time, value))


def steps(time, value, threshold):
    """Start times of the steps of a staircase source that move it by more than `threshold`."""
    time, value = np.asarray(time, float), np.asarray(value, float)
    moving = np.abs(np.diff(value)) > 0
    starts = np.nonzero(moving & ~np.concatenate([[False], moving[:-1]]))[0]
    found = []
    for start in starts:
        end = start
        while end + 1 < moving.size and moving[end + 1]:
            end += 1
        if abs(value[end + 1] - value[start]) > threshold:
            found.append((float(time[start]), float(value[end + 1] - value[start])))
    return found


def largest_magnitude(values):
    """The value farthest from zero, with its sign."""
    values = list(values)
    if not values:
        raise MeasureError("no values to pick from")
    return max(values, key=abs)


def tail_share(time, value, start, tail_from, tail_to, before=1e-6):
    """Largest deviation of a pulse from its level before `start`, from `tail_from` to `tail_to` after it, as a share of its peak."""
    time, value = np.asarray(time, float), np.asarray(value, float)
    if time.shape != value.shape or time.size < 2:
        raise MeasureError("a waveform needs as many values as times, two at least")
    if not 0 < tail_from < tail_to:
        raise MeasureError("the tail window must start after the hit and end after it starts")
    if time[0] > start - before or time[-1] < start + tail_to:
        raise MeasureError(f"the run does not cover {before:.3g} s before and {tail_to:.3g} s after the hit at {start:.4g} s")
    level = value[(time >= start - before) & (time < start)]
    pulse = value[(time >= start) & (time < start + tail_from)]
    tail = value[(time >= start + tail_from) & (time <= start + tail_to)]
    if level.size == 0 or pulse.size == 0 or tail.size == 0:
        raise MeasureError(f"no samples before, on or after the hit at {start:.4g} s")
    baseline = level.mean()
    peak = pulse.max() - baseline
    if not peak > 0:
        raise MeasureError(f"the hit at {start:.4g} s made no pulse above its baseline")
    return largest_magnitude(tail - baseline) / peak
