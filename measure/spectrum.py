"""Noise figures from an output noise density: ENC and the Rice trigger level."""

import numpy as np
from scipy.integrate import trapezoid

from .table import MeasureError

ELECTRON = 1.602176634e-19


def _checked(frequency, density):
    frequency, density = np.asarray(frequency, float), np.asarray(density, float)
    if frequency.shape != density.shape or frequency.size < 3:
        raise MeasureError("a spectrum needs at least three points, as many densities as frequencies")
    if np.any(np.diff(frequency) <= 0) or frequency[0] <= 0:
        raise MeasureError("the frequencies of a spectrum must rise from above zero")
    if np.any(density < 0):
        raise MeasureError("a noise density is negative")
    return frequency, density


def rms(frequency, density):
    """Total rms of a density in V/sqrt(Hz)."""
    frequency, density = _checked(frequency, density)
    return float(np.sqrt(trapezoid(density**2, frequency)))


def enc(frequency, density, volts_per_coulomb):
    """Equivalent noise charge in electrons: output rms over the output peak of one electron."""
    if not volts_per_coulomb > 0:
        raise MeasureError(f"the pulse gain {volts_per_coulomb} V/C is not positive")
    return rms(frequency, density) / (volts_per_coulomb * ELECTRON)


def crossing_rate(frequency, density):
    """Rice's mean up-crossing frequency f0 of the zero level, in Hz."""
    frequency, density = _checked(frequency, density)
    power = density**2
    return float(np.sqrt(trapezoid(frequency**2 * power, frequency) / trapezoid(power, frequency)))


def rice_level(frequency, density, rate=1.0):
    """The level above the mean that noise of this density crosses upward `rate` times a second."""
    f0 = crossing_rate(frequency, density)
    if not 0 < rate < f0:
        raise MeasureError(f"a rate of {rate}/s is not below the zero-crossing rate {f0:.4g}/s")
    return rms(frequency, density) * float(np.sqrt(2 * np.log(f0 / rate)))
