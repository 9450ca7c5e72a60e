import math

import numpy as np
import pytest

from meas.pair import bias_point, pair_iip3_dbm, taylor
from meas.tone import MeasurementError


def test_taylor_recovers_known_coefficients():
    gate = np.linspace(0.5, 1.0, 501)
    current = 1e-4 + 2e-3 * (gate - 0.75) - 4e-3 * (gate - 0.75) ** 3
    first, third = taylor(gate, current, 0.75)
    assert first == pytest.approx(2e-3, rel=1e-6)
    assert third == pytest.approx(-4e-3, rel=1e-4)


def test_pair_iip3_of_known_coefficients():
    # v^2 = 16/3 * g1/|g3| = 16/3 * 0.5 = 8/3; P = v^2 / 800 W
    expected = 10 * math.log10(8 / 3 / 800 / 1e-3)
    assert pair_iip3_dbm(2e-3, -4e-3) == pytest.approx(expected)
    assert pair_iip3_dbm(2e-3, 4e-3) == pytest.approx(expected)
    assert pair_iip3_dbm(4e-3, -4e-3) == pytest.approx(expected + 10 * math.log10(2))
    with pytest.raises(MeasurementError):
        pair_iip3_dbm(0.0, -1e-3)


def test_bias_point_of_an_exponential_device():
    # gm/ID = 20 /V everywhere for a pure exponential: never 13, so it must fail
    gate = np.linspace(0.3, 0.6, 301)
    with pytest.raises(MeasurementError):
        bias_point(gate, 1e-9 * np.exp(20 * gate))
    # a square law above 0.5 V: gm/ID = 2/(v - 0.5) = 13 at v = 0.5 + 2/13
    gate = np.linspace(0.55, 1.0, 4501)
    assert bias_point(gate, (gate - 0.5) ** 2) == pytest.approx(0.5 + 2 / 13, abs=1e-3)
