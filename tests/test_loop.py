import numpy as np
import pytest

from measure import loop
from measure.table import MeasureError

FREQUENCY = np.logspace(1, 9, 801)


def two_poles(gain, first, second):
    s = 2j * np.pi * FREQUENCY
    return gain / ((1 + s / (2 * np.pi * first)) * (1 + s / (2 * np.pi * second)))


def analytic_margin(gain, first, second):
    magnitude = np.abs(two_poles(gain, first, second))
    crossing = np.interp(0, -np.log(magnitude), np.log(FREQUENCY))
    crossing = np.exp(crossing)
    return 180 - np.degrees(np.arctan(crossing / first) + np.arctan(crossing / second))


def injections(amplifier, load, source):
    """v(x) under voltage injection and the probe current under current injection, for a driver -A with output impedance source into load."""
    node_voltage = -1 / (1 + amplifier + source / load)
    node_current = 1 / (1 / load + (1 + amplifier) / source)
    probe_current = -(1 + amplifier) * node_current / source
    return node_voltage, probe_current


def test_two_pole_margin():
    gain = two_poles(1000, 1e3, 1e6)
    assert loop.phase_margin(FREQUENCY, gain) == pytest.approx(analytic_margin(1000, 1e3, 1e6), abs=0.2)


def test_single_pole_margin_is_ninety():
    s = 2j * np.pi * FREQUENCY
    assert loop.phase_margin(FREQUENCY, 1e4 / (1 + s / (2 * np.pi * 100))) == pytest.approx(90, abs=0.5)


def test_loop_gain_with_loaded_break():
    amplifier = two_poles(1000, 1e3, 1e6)
    load, source = 1e6, 1e5
    expected = amplifier * load / (load + source)
    measured = loop.loop_gain(*injections(amplifier, load, source))
    assert np.allclose(measured, expected, rtol=1e-9)


def test_loop_gain_with_ideal_driver():
    amplifier = two_poles(1000, 1e3, 1e6)
    node_voltage = -1 / (1 + amplifier)
    measured = loop.loop_gain(node_voltage, -np.ones_like(node_voltage))
    assert np.allclose(measured, amplifier, rtol=1e-9)


def test_swapped_current_sign_is_caught():
    amplifier = two_poles(1000, 1e3, 1e6)
    node_voltage, probe_current = injections(amplifier, 1e6, 1e5)
    right = loop.phase_margin(FREQUENCY, loop.loop_gain(node_voltage, probe_current))
    wrong = loop.loop_gain(node_voltage, -probe_current)
    assert not np.allclose(wrong, loop.loop_gain(node_voltage, probe_current))
    assert right == pytest.approx(analytic_margin(1000 / 1.1, 1e3, 1e6), abs=0.2)


def test_gain_below_one_fails():
    with pytest.raises(MeasureError):
        loop.phase_margin(FREQUENCY, two_poles(0.5, 1e3, 1e6))


def test_falling_frequencies_fail():
    with pytest.raises(MeasureError):
        loop.phase_margin(FREQUENCY[::-1], two_poles(1000, 1e3, 1e6))


def test_unequal_lengths_fail():
    with pytest.raises(MeasureError):
        loop.loop_gain(np.ones(3), np.ones(4))
