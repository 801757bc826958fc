import numpy as np
import pytest

from measure import waveform
from measure.table import MeasureError

TIME = np.linspace(0, 10e-3, 100001)


def test_rising_exponential():
    value = 0.65 * (1 - np.exp(-TIME / 1e-3))
    expected = 1e-3 * np.log(0.65 / 5e-3)
    assert waveform.settling_time(TIME, value, 5e-3, final=0.65) == pytest.approx(expected, rel=1e-3)


def test_falling_exponential():
    value = 0.65 + 1.15 * np.exp(-TIME / 0.5e-3)
    expected = 0.5e-3 * np.log(1.15 / 5e-3)
    assert waveform.settling_time(TIME, value, 5e-3, final=0.65) == pytest.approx(expected, rel=1e-3)


def test_final_value_defaults_to_last_sample():
    value = 0.65 * (1 - np.exp(-TIME / 1e-3))
    assert waveform.settling_time(TIME, value, 5e-3) == pytest.approx(1e-3 * np.log(value[-1] / 5e-3), rel=2e-3)


def test_already_settled():
    assert waveform.settling_time(TIME, np.full_like(TIME, 0.65), 5e-3) == 0


def test_unsettled_fails():
    with pytest.raises(MeasureError):
        waveform.settling_time(TIME, TIME, 5e-3, final=0)


def test_falling_time_fails():
    with pytest.raises(MeasureError):
        waveform.settling_time(TIME[::-1], TIME, 5e-3)
