import numpy as np
import pytest

from measure import spectrum
from measure.table import MeasureError

FREQUENCY = np.linspace(1.0, 1e6, 200001)


def test_white_noise_rms():
    density = np.full_like(FREQUENCY, 2e-9)
    assert spectrum.rms(FREQUENCY, density) == pytest.approx(2e-9 * np.sqrt(1e6 - 1), rel=1e-6)


def test_enc_of_a_known_gain():
    density = np.full_like(FREQUENCY, 1e-9)
    volts_per_coulomb = 40e-3 / 1e-15
    expected = 1e-9 * np.sqrt(1e6 - 1) / (volts_per_coulomb * spectrum.ELECTRON)
    assert spectrum.enc(FREQUENCY, density, volts_per_coulomb) == pytest.approx(expected, rel=1e-6)
    assert spectrum.enc(FREQUENCY, 2 * density, volts_per_coulomb) == pytest.approx(2 * expected, rel=1e-6)


def test_band_limited_crossing_rate():
    # white noise from 0 to B up-crosses its mean B/sqrt(3) times a second
    frequency = np.linspace(1e-3, 3e5, 300001)
    density = np.ones_like(frequency)
    assert spectrum.crossing_rate(frequency, density) == pytest.approx(3e5 / np.sqrt(3), rel=1e-4)


def test_rice_level():
    frequency = np.linspace(1e-3, 3e5, 300001)
    density = np.full_like(frequency, 1e-6)
    sigma = 1e-6 * np.sqrt(3e5)
    f0 = 3e5 / np.sqrt(3)
    assert spectrum.rice_level(frequency, density) == pytest.approx(sigma * np.sqrt(2 * np.log(f0)), rel=1e-4)
    assert spectrum.rice_level(frequency, density, rate=10) < spectrum.rice_level(frequency, density, rate=1)


@pytest.mark.parametrize("frequency, density", [
    ([1, 2], [1, 1]),
    ([1, 3, 2], [1, 1, 1]),
    ([0, 1, 2], [1, 1, 1]),
    ([1, 2, 3], [1, -1, 1]),
    ([1, 2, 3], [1, 1]),
])
def test_bad_spectrum_fails(frequency, density):
    with pytest.raises(MeasureError):
        spectrum.rms(frequency, density)


def test_bad_gain_fails():
    with pytest.raises(MeasureError):
        spectrum.enc(FREQUENCY, np.ones_like(FREQUENCY), -1.0)


def test_rate_above_crossing_rate_fails():
    with pytest.raises(MeasureError):
        spectrum.rice_level([1.0, 2.0, 3.0], [1.0, 1.0, 1.0], rate=100)
