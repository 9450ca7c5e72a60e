import math

import numpy as np
import pytest

from meas.noise import BOLTZMANN, T0, band_average, nf_ssb_db, state_mean
from meas.tone import MeasurementError


def test_band_average_of_flat_and_sloped_densities():
    frequency = np.linspace(0.5e6, 20e6, 391)
    assert band_average(frequency, np.full_like(frequency, 4e-16)) == pytest.approx(4e-16)
    sloped = 1e-16 * frequency / 1e6
    assert band_average(frequency, sloped) == pytest.approx(8e-16, rel=1e-9)


def test_band_average_rejects_a_short_or_bad_spectrum():
    frequency = np.linspace(2e6, 20e6, 50)
    with pytest.raises(MeasurementError):
        band_average(frequency, np.ones_like(frequency))
    frequency = np.linspace(1e6, 15e6, 50)
    density = np.ones_like(frequency)
    density[3] = -1
    with pytest.raises(MeasurementError):
        band_average(frequency, density)


def test_noise_figure_of_a_known_density():
    gain = 2.5
    source = 4 * BOLTZMANN * T0 * 100
    # output density equal to the source's, amplified: F = 2 + 1
    assert nf_ssb_db(gain * gain * source, gain) == pytest.approx(10 * math.log10(3))
    # the same density with twice the gain must read lower
    assert nf_ssb_db(gain * gain * source, 2 * gain) == pytest.approx(10 * math.log10(2.25))
    with pytest.raises(MeasurementError):
        nf_ssb_db(1e-16, 0.0)


def test_state_mean_averages_both_states_point_by_point():
    frequency = np.linspace(1e6, 15e6, 5)
    low = np.array([1.0, 2.0, 3.0, 4.0, 5.0]) * 1e-16
    high = np.array([3.0, 2.0, 1.0, 0.0, 1.0]) * 1e-16
    for first, second in ((low, high), (high, low)):
        grid, mean = state_mean((frequency, first), (frequency, second))
        assert np.allclose(grid, frequency)
        assert np.allclose(mean, np.array([2.0, 2.0, 2.0, 2.0, 3.0]) * 1e-16)


def test_state_mean_rejects_unlike_grids():
    frequency = np.linspace(1e6, 15e6, 5)
    with pytest.raises(MeasurementError):
        state_mean((frequency, np.ones(5)), (frequency * 2, np.ones(5)))
    with pytest.raises(MeasurementError):
        state_mean((frequency, np.ones(5)), (frequency[:4], np.ones(4)))
