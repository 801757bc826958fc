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


def shaped(time, start, peak, tail=0.0, tail_tau=5e-6, tau=0.5e-6):
    x = np.clip(time - start, 0, None) / tau
    pulse = peak * np.e**2 / 4 * x**2 * np.exp(-x)
    return pulse + np.where(time >= start, tail * peak * np.exp(-(time - start) / tail_tau), 0.0)


TAIL_TIME = np.linspace(0, 20e-6, 20001)


def test_tail_share_of_a_known_residue():
    value = 0.65 + shaped(TAIL_TIME, 5e-6, 0.3, tail=0.02)
    expected = 0.02 * np.exp(-7 / 5)
    assert waveform.tail_share(TAIL_TIME, value, 5e-6, 7e-6, 9.9e-6) == pytest.approx(expected, rel=0.05)


def test_tail_share_of_an_ideal_pulse_is_small():
    value = 0.65 + shaped(TAIL_TIME, 5e-6, 0.3)
    assert abs(waveform.tail_share(TAIL_TIME, value, 5e-6, 7e-6, 9.9e-6)) < 5e-4


def test_tail_share_keeps_the_sign_of_an_undershoot():
    value = 0.65 + shaped(TAIL_TIME, 5e-6, 0.3, tail=-0.03)
    assert waveform.tail_share(TAIL_TIME, value, 5e-6, 7e-6, 9.9e-6) == pytest.approx(-0.03 * np.exp(-7 / 5), rel=0.05)


def test_tail_share_is_relative_to_the_level_before_the_hit():
    value = 0.4 + shaped(TAIL_TIME, 5e-6, 0.3, tail=0.02)
    assert waveform.tail_share(TAIL_TIME, value, 5e-6, 7e-6, 9.9e-6) == pytest.approx(0.02 * np.exp(-7 / 5), rel=0.05)


@pytest.mark.parametrize("start, tail_from, tail_to", [(5e-6, 7e-6, 16e-6), (0.5e-6, 7e-6, 9.9e-6), (5e-6, 9.9e-6, 7e-6), (5e-6, 0, 9.9e-6)])
def test_tail_share_window_outside_the_run_or_reversed_fails(start, tail_from, tail_to):
    value = 0.65 + shaped(TAIL_TIME, start, 0.3)
    with pytest.raises(MeasureError):
        waveform.tail_share(TAIL_TIME, value, start, tail_from, tail_to)


def test_tail_share_without_a_pulse_fails():
    with pytest.raises(MeasureError):
        waveform.tail_share(TAIL_TIME, np.full_like(TAIL_TIME, 0.65), 5e-6, 7e-6, 9.9e-6)
