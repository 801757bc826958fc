"""Loop gain from two injections, and its phase margin."""

import numpy as np

from .table import MeasureError


def loop_gain(node_voltage, probe_current):
    """Loop gain by Middlebrook's two injections at one break.

    The break is a voltage source of 0 V DC, its + side on the driving output and
    its - side on the node x that the loop's input sees, and a current source
    into x. node_voltage is v(x) while the voltage source carries the 1 V AC
    test signal; probe_current is the current through the voltage source
    (+ to -, so into x) while the current source carries the 1 A AC test
    signal.
    """
    node_voltage, probe_current = np.asarray(node_voltage, complex), np.asarray(probe_current, complex)
    if node_voltage.shape != probe_current.shape:
        raise MeasureError("the two injections must give as many points each")
    # (Tv Ti - 1) / (Tv + Ti + 2), with Tv = -(v + 1) / v and Ti = -i / (1 + i),
    # multiplied out so that an ideal driver (i = -1) divides by no zero
    return (probe_current - node_voltage) / (node_voltage - probe_current - 1)


def phase_margin(frequency, gain):
    """Degrees of phase margin at the first fall of |T| through one; T is the loop gain, negative feedback as +T."""
    frequency, gain = np.asarray(frequency, float), np.asarray(gain, complex)
    if frequency.shape != gain.shape or frequency.size < 2:
        raise MeasureError("a loop gain needs as many values as frequencies, two at least")
    if np.any(np.diff(frequency) <= 0):
        raise MeasureError("the frequencies of a loop gain must rise")
    magnitude = np.abs(gain)
    falls = np.nonzero((magnitude[:-1] >= 1) & (magnitude[1:] < 1))[0]
    if magnitude[0] < 1:
        raise MeasureError(f"the loop gain is below one ({magnitude[0]:.3g}) at the lowest frequency")
    if falls.size == 0:
        raise MeasureError("the loop gain never falls through one")
    index = falls[0]
    phase = np.unwrap(np.angle(gain))
    # interpolate in log frequency and log magnitude
    share = np.log(magnitude[index]) / (np.log(magnitude[index]) - np.log(magnitude[index + 1]))
    crossing = phase[index] + share * (phase[index + 1] - phase[index])
    # at low frequency a negative feedback loop has T real and positive, so its phase starts near 0
    offset = 2 * np.pi * np.round(phase[0] / (2 * np.pi))
    return float(180 + np.degrees(crossing - offset))
