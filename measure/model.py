"""Figures that compare the channel model with the transistors, or that run on the model alone."""

import numpy as np

from . import waveform
from .table import MeasureError


def held_amplitudes(time, shaper, hold, threshold, hits, read_delay, before=1e-6):
    """Held value above the shaper's level before each hit, read read_delay after sh_out crosses
    the threshold."""
    amplitudes = []
    for hit in hits:
        quiet = (time >= hit - before) & (time < hit)
        if np.count_nonzero(quiet) < 2:
            raise MeasureError(f"no shaper level before the hit at {hit:.4g} s")
        crossing = waveform.first_crossing(time, shaper, threshold, start=hit)
        amplitudes.append(waveform.value_at(time, hold, crossing + read_delay) - shaper[quiet].mean())
    return np.array(amplitudes)


def error_ratio(model, transistor, share=0.03, floor=2e-3):
    """Largest model error over max(share of the transistor's amplitude, floor), with each error."""
    model, transistor = np.asarray(model, dtype=float), np.asarray(transistor, dtype=float)
    if model.shape != transistor.shape or model.size == 0:
        raise MeasureError("the model and the transistors give different numbers of held values")
    if np.any(transistor <= 0):
        raise MeasureError("a transistor held value is not above its baseline")
    errors = model - transistor
    ratios = np.abs(errors) / np.maximum(share * transistor, floor)
    return float(ratios.max()), errors


def baseline_shift(time, shaper, hits, settled_from, quiet_level, before=20e-9, clear=6e-6):
    """Mean shaper level just before each hit after settled_from, less the level without hits. A hit
    that comes within clear of the one before it is left out, because the level before it is that
    pulse and not the baseline."""
    hits = np.sort(np.asarray(hits, dtype=float))
    alone = np.r_[True, np.diff(hits) > clear]
    times = hits[alone & (hits - before >= settled_from)] - before
    if len(times) < 10:
        raise MeasureError(f"only {len(times)} hits after the baseline settles")
    if times[-1] > time[-1]:
        raise MeasureError("a hit lies past the end of the run")
    return float(np.mean(np.interp(times, time, shaper)) - quiet_level)


def nonlinearity(charges, amplitudes):
    """Largest deviation from the least-squares line through the held amplitudes, in % of the
    largest amplitude."""
    charges, amplitudes = np.asarray(charges, dtype=float), np.asarray(amplitudes, dtype=float)
    if charges.shape != amplitudes.shape or len(charges) < 3:
        raise MeasureError("too few held values for a line")
    full_scale = amplitudes[np.argmax(charges)]
    if full_scale <= 0 or np.any(np.diff(amplitudes[np.argsort(charges)]) <= 0):
        raise MeasureError("the held values do not rise with the charge")
    slope, intercept = np.polyfit(charges, amplitudes, 1)
    deviation = amplitudes - (slope * charges + intercept)
    return float(np.abs(deviation).max() / full_scale * 100)
