import math

import numpy as np
import pytest

from meas.tone import MeasurementError, gain_db, read_columns, supply_power_mw, tone_amplitude


def uneven_time(stop, count, seed=3):
    rng = np.random.default_rng(seed)
    steps = rng.uniform(0.5, 1.5, count)
    time = np.concatenate([[0.0], np.cumsum(steps)])
    return time / time[-1] * stop


def test_tone_amplitude_of_two_tones_on_uneven_samples():
    time = uneven_time(300e-9, 120000)
    signal = 0.3 * np.sin(2 * math.pi * 10e6 * time + 0.4) + 0.1 * np.cos(2 * math.pi * 2.45e9 * time) + 0.05
    assert tone_amplitude(time, signal, 10e6, 200e-9, 300e-9) == pytest.approx(0.3, rel=2e-3)
    assert tone_amplitude(time, signal, 2.45e9, 200e-9, 300e-9) == pytest.approx(0.1, rel=2e-3)


def test_tone_window_must_be_coherent_and_inside_the_record():
    time = np.linspace(0, 300e-9, 30001)
    signal = np.sin(2 * math.pi * 10e6 * time)
    with pytest.raises(MeasurementError):
        tone_amplitude(time, signal, 10e6, 200e-9, 290e-9)
    with pytest.raises(MeasurementError):
        tone_amplitude(time, signal, 10e6, 250e-9, 350e-9)


def test_gain_sign_follows_the_order():
    assert gain_db(1.0, 0.1) == pytest.approx(20.0)
    assert gain_db(0.1, 1.0) == pytest.approx(-20.0)
    with pytest.raises(MeasurementError):
        gain_db(0.0, 0.1)


def test_power_of_a_known_resistor_load_is_positive():
    # 1.8 V across 1 kohm: ngspice reports the supplying source's current as -1.8 mA
    time = np.linspace(0, 300e-9, 301)
    voltage = np.full_like(time, 1.8)
    current = np.full_like(time, -1.8e-3)
    assert supply_power_mw(time, voltage, current, 200e-9, 300e-9) == pytest.approx(3.24, rel=1e-9)
    assert supply_power_mw(time, voltage, -current, 200e-9, 300e-9) == pytest.approx(-3.24, rel=1e-9)


BAD_RECORDS = {
    "garbled": ("0 1\n1e-9 abc\n", ["a"]),
    "short": ("0 1 0 2\n1e-9 1 1e-9 2\n", ["a"]),
    "backwards": ("0 1\n2e-9 1\n1e-9 1\n", ["a"]),
    "skewed": ("0 1 0 2\n1e-9 1 2e-9 2\n", ["a", "b"]),
}


def test_reading_a_missing_or_garbled_record_fails(tmp_path):
    with pytest.raises(MeasurementError):
        read_columns(tmp_path / "absent.txt", ["a"])
    for name, (text, names) in BAD_RECORDS.items():
        record = tmp_path / f"{name}.txt"
        record.write_text(text)
        with pytest.raises(MeasurementError):
            read_columns(record, names)


def test_a_repeated_time_point_is_read(tmp_path):
    repeated = tmp_path / "repeated.txt"
    repeated.write_text("0 1\n1e-9 1\n1e-9 2\n2e-9 2\n")
    assert list(read_columns(repeated, ["a"])["a"]) == [1, 1, 2, 2]


def test_print_figures_writes_floats_to_four_places_and_counts_as_they_are(capsys):
    from meas.tone import print_figures
    print_figures({"residual_mv": 3.14159, "code": 33, "cycles": 8})
    assert capsys.readouterr().out.splitlines() == ["residual_mv = 3.1416", "code = 33", "cycles = 8"]
