import numpy as np
import pytest

from measure import waveform
from measure.table import MeasureError

TIME = np.linspace(0, 10e-6, 10001)


def test_rising_and_falling_crossings():
    value = np.sin(2 * np.pi * TIME / 4e-6)
    assert waveform.crossings(TIME, value, 0.5) == pytest.approx([1e-6 / 3, 4e-6 + 1e-6 / 3, 8e-6 + 1e-6 / 3], abs=2e-9)
    assert waveform.crossings(TIME, value, 0.5, rising=False) == pytest.approx([5e-6 / 3, 4e-6 + 5e-6 / 3, 8e-6 + 5e-6 / 3], abs=2e-9)


def test_crossing_against_a_moving_level():
    assert waveform.first_crossing(TIME, TIME, 5e-6 - TIME) == pytest.approx(2.5e-6, rel=1e-6)


def test_first_crossing_after_start():
    value = np.sin(2 * np.pi * TIME / 4e-6)
    assert waveform.first_crossing(TIME, value, 0.5, start=2e-6) == pytest.approx(4e-6 + 1e-6 / 3, abs=2e-9)


def test_missing_crossing_fails():
    with pytest.raises(MeasureError):
        waveform.first_crossing(TIME, np.zeros_like(TIME), 0.5)


def test_value_outside_the_run_fails():
    with pytest.raises(MeasureError):
        waveform.value_at(TIME, TIME, 11e-6)


def test_steps_of_a_staircase():
    value = np.where(TIME < 2e-6, 0.0, 0.32) + np.where(TIME < 7e-6, 0.0, 0.015)
    found = waveform.steps(TIME, value, 1e-3)
    assert [start for start, _ in found] == pytest.approx([2e-6 - 1e-9, 7e-6 - 1e-9], abs=2e-9)
    assert [size for _, size in found] == pytest.approx([0.32, 0.015])


@pytest.mark.parametrize("values, expected", [([3.0, -5.0], -5.0), ([-5.0, 3.0], -5.0), ([-2.0, 4.0], 4.0), ([4.0, -2.0], 4.0)])
def test_largest_magnitude_in_both_orders(values, expected):
    assert waveform.largest_magnitude(values) == expected


def test_largest_magnitude_of_nothing_fails():
    with pytest.raises(MeasureError):
        waveform.largest_magnitude([])
