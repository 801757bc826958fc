import numpy as np
import pytest

from measure.model import baseline_shift, error_ratio, held_amplitudes, nonlinearity
from measure.table import MeasureError

TIME = np.linspace(0, 20e-6, 20001)


def pulse(start, amplitude, tau=0.35e-6):
    x = np.clip(TIME - start, 0, None) / tau
    return amplitude * (x / 3) ** 3 * np.exp(3 - x)


def test_error_ratio_takes_the_larger_of_share_and_floor():
    ratio, errors = error_ratio([0.101, 0.010, 0.050], [0.100, 0.009, 0.050])
    assert errors == pytest.approx([0.001, 0.001, 0.0])
    assert ratio == pytest.approx(0.5)
    ratio, _ = error_ratio([0.600, 0.030], [0.630, 0.031])
    assert ratio == pytest.approx(0.030 / (0.03 * 0.630))


def test_error_ratio_picks_the_worst_in_either_order():
    model, transistor = [0.0330, 0.3150], [0.0315, 0.3300]
    assert error_ratio(model, transistor)[0] == pytest.approx(error_ratio(model[::-1], transistor[::-1])[0])
    assert error_ratio(model, transistor)[0] == pytest.approx(0.015 / (0.03 * 0.33))


def test_error_ratio_refuses_mismatched_or_empty_inputs():
    with pytest.raises(MeasureError):
        error_ratio([0.1, 0.2], [0.1])
    with pytest.raises(MeasureError):
        error_ratio([], [])
    with pytest.raises(MeasureError):
        error_ratio([0.1], [-0.1])


def test_held_amplitude_is_read_after_the_crossing():
    base = 0.646
    shaper = base + pulse(2e-6, 0.3) + pulse(11e-6, 0.03)
    hold = np.where(TIME < 9e-6, base + 0.305, base + 0.033)
    held = held_amplitudes(TIME, shaper, hold, np.full_like(TIME, 0.666), [2e-6, 11e-6], 1.4e-6)
    assert held == pytest.approx([0.305, 0.033], abs=1e-6)
    with pytest.raises(MeasureError):
        held_amplitudes(TIME, shaper, hold, np.full_like(TIME, 0.666), [2e-6, 11e-6, 19.5e-6], 1.4e-6)


def test_baseline_shift_averages_the_level_before_lone_hits():
    time = np.linspace(0, 1e-3, 100001)
    hits = np.arange(0.1e-3, 0.95e-3, 20e-6)
    shaper = np.full_like(time, 0.640)
    piled = hits[5] + 3e-6
    shaper[(time > piled - 1e-7) & (time < piled + 1e-7)] = 0.9
    assert baseline_shift(time, shaper, np.r_[hits, piled], 0.2e-3, 0.650, before=1e-8) == pytest.approx(-0.010)
    assert baseline_shift(time, shaper + 0.02, hits, 0.2e-3, 0.650, before=1e-8) == pytest.approx(0.010)
    with pytest.raises(MeasureError):
        baseline_shift(time, shaper, hits[:5], 0.2e-3, 0.650)


def test_nonlinearity_of_a_known_bow():
    # residuals orthogonal to the line, so the best line is 40 mV/fC through zero
    charges = np.array([4.0, 8.0, 12.0])
    held = 0.04 * charges + np.array([0.001, -0.002, 0.001])
    assert nonlinearity(charges, held) == pytest.approx(0.002 / 0.481 * 100)
    assert nonlinearity(charges[::-1], held[::-1]) == pytest.approx(0.002 / 0.481 * 100)
    assert nonlinearity(charges, 0.04 * charges) == pytest.approx(0, abs=1e-9)


def test_nonlinearity_refuses_falling_or_short_inputs():
    with pytest.raises(MeasureError):
        nonlinearity([1, 2, 3], [0.3, 0.2, 0.1])
    with pytest.raises(MeasureError):
        nonlinearity([1, 2], [0.1, 0.2])
