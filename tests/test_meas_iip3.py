import math

import numpy as np
import pytest

from meas.iip3 import intercept, level_figures, measure
from meas.tone import MeasurementError

FIRST = 4.0                     # IF volts per volt of EMF
THIRD = -6.0                    # compressive cubic, per volt cubed of EMF: IIP3 near 0 dBm


def uneven_time(stop, count, seed=5):
    rng = np.random.default_rng(seed)
    steps = rng.uniform(0.5, 1.5, count)
    time = np.concatenate([[0.0], np.cumsum(steps)])
    return time / time[-1] * stop


TIME = uneven_time(1.1e-6, 220000)


def emf_of_dbm(power_dbm):
    return math.sqrt(8.0 * 100.0 * 1e-3 * 10 ** (power_dbm / 10.0))


def record(power_dbm, third=THIRD, spur=None):
    """A cubic mixer: the IF is the cubic of a two-tone signal already at 10 and 11 MHz."""
    amplitude = emf_of_dbm(power_dbm)
    emf = amplitude * (np.cos(2 * math.pi * 2.450e9 * TIME) + np.cos(2 * math.pi * 2.451e9 * TIME + 0.3))
    baseband = amplitude * (np.cos(2 * math.pi * 10e6 * TIME) + np.cos(2 * math.pi * 11e6 * TIME + 0.3))
    intermediate = FIRST * baseband + third * baseband ** 3 + 0.4
    if spur is not None:
        # a spur five times the IM3 tone, rising as the cube of the input
        intermediate = intermediate + 3.75 * abs(THIRD) * amplitude ** 3 * np.cos(2 * math.pi * spur * TIME)
    return TIME, intermediate, emf


def expected_iip3_dbm(power_dbm, third=THIRD):
    # two equal tones of amplitude A: fundamental a1 A + 9/4 a3 A^3, IM3 3/4 |a3| A^3
    amplitude = emf_of_dbm(power_dbm)
    fundamental = abs(FIRST * amplitude + 2.25 * third * amplitude ** 3)
    im3 = 0.75 * abs(third) * amplitude ** 3
    return power_dbm + 10.0 * math.log10(fundamental / im3)


def test_intercept_of_a_known_cubic():
    low = level_figures(*record(-30))
    high = level_figures(*record(-25))
    figures = intercept(low, high)
    assert figures["tone_low_dbm"] == pytest.approx(-30, abs=0.01)
    assert figures["tone_high_dbm"] == pytest.approx(-25, abs=0.01)
    assert figures["iip3_dbm"] == pytest.approx(expected_iip3_dbm(-30), abs=0.01)
    assert figures["iip3_high_dbm"] == pytest.approx(expected_iip3_dbm(-25), abs=0.01)
    assert figures["im3_slope"] == pytest.approx(3.0, abs=0.05)
    assert figures["fundamental_slope"] == pytest.approx(1.0, abs=0.05)
    assert figures["gain_emf_db"] == pytest.approx(20 * math.log10(FIRST), abs=0.05)


def test_doubling_the_cubic_lowers_the_intercept_by_3_db():
    base = level_figures(*record(-30))["iip3_sides"][0]
    doubled = level_figures(*record(-30, third=2 * THIRD))["iip3_sides"][0]
    assert base - doubled == pytest.approx(10 * math.log10(2), abs=0.05)


def test_an_expanding_cubic_gives_the_same_intercept():
    # the sign of the cubic moves the fundamental, not the IM3 tones
    compressive = level_figures(*record(-30))["iip3_sides"][0]
    expanding = level_figures(*record(-30, third=-THIRD))["iip3_sides"][0]
    shift = expected_iip3_dbm(-30, -THIRD) - expected_iip3_dbm(-30)
    assert expanding - compressive == pytest.approx(shift, abs=0.02)
    assert abs(shift) < 0.2


def test_the_worse_side_is_reported_in_both_orders():
    clean = level_figures(*record(-30))["iip3_sides"]
    for spur, side in ((9e6, 0), (12e6, 1)):
        low = level_figures(*record(-30, spur=spur))
        high = level_figures(*record(-25, spur=spur))
        assert low["iip3_sides"][side] < clean[side] - 3.0
        assert low["iip3_sides"][1 - side] == pytest.approx(clean[1 - side], abs=0.01)
        assert intercept(low, high)["iip3_dbm"] == pytest.approx(low["iip3_sides"][side], abs=1e-9)


def test_levels_off_the_3_to_1_slope_fail():
    low = level_figures(*record(-30))
    with pytest.raises(MeasurementError):
        intercept(low, low)
    linear_im3 = dict(level_figures(*record(-25)))
    linear_im3["im3_db"] = low["im3_db"] + 5.0
    with pytest.raises(MeasurementError):
        intercept(low, linear_im3)


def test_a_linear_circuit_or_a_silent_source_has_no_intercept():
    # IM3 of a linear circuit is rounding noise, which does not rise 3 dB per dB
    with pytest.raises(MeasurementError):
        intercept(level_figures(*record(-30, third=0.0)), level_figures(*record(-25, third=0.0)))
    time, intermediate, emf = record(-30)
    with pytest.raises(MeasurementError):
        level_figures(time, intermediate, np.zeros_like(emf))


def test_a_missing_or_garbled_record_fails(tmp_path):
    with pytest.raises(MeasurementError):
        measure(tmp_path)
    (tmp_path / "iip3_low.txt").write_text("0 1 0 2\n1e-9 x 1e-9 2\n")
    (tmp_path / "iip3_high.txt").write_text("0 1 0 2\n1e-9 1 1e-9 2\n")
    with pytest.raises(MeasurementError):
        measure(tmp_path)
