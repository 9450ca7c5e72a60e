import math

import numpy as np
import pytest

from meas.leak import measure, power_dbm
from meas.tone import MeasurementError


def write_record(path, with_amplitude, bare_amplitude):
    time = np.linspace(0, 200e-9, 40001)
    with_v = with_amplitude * np.sin(2 * math.pi * 2.44e9 * time + 0.3)
    bare_v = bare_amplitude * np.cos(2 * math.pi * 2.44e9 * time) + 0.2 * np.sin(2 * math.pi * 10e6 * time)
    np.savetxt(path, np.column_stack([time, with_v, time, bare_v]))


def test_power_of_a_known_sine():
    # 0.1 V peak across 100 ohm is 50 uW, -13.01 dBm
    assert power_dbm(0.1) == pytest.approx(-13.0103, abs=1e-3)
    assert power_dbm(0.2) - power_dbm(0.1) == pytest.approx(6.0206, abs=1e-3)
    with pytest.raises(MeasurementError):
        power_dbm(0.0)


def test_leak_cut_follows_the_order(tmp_path):
    record = tmp_path / "lo_leak.txt"
    write_record(record, 1e-4, 1e-3)
    figures = measure(record)
    assert figures["lo_at_source_dbm"] == pytest.approx(-73.0103, abs=0.02)
    assert figures["lo_at_source_bare_dbm"] == pytest.approx(-53.0103, abs=0.02)
    assert figures["lo_leak_cut_db"] == pytest.approx(20.0, abs=0.02)
    write_record(record, 1e-3, 1e-4)
    assert measure(record)["lo_leak_cut_db"] == pytest.approx(-20.0, abs=0.02)


def test_missing_or_garbled_record_fails(tmp_path):
    with pytest.raises(MeasurementError):
        measure(tmp_path / "absent.txt")
    record = tmp_path / "lo_leak.txt"
    record.write_text("0 1 0 1\n1e-9 x 1e-9 2\n")
    with pytest.raises(MeasurementError):
        measure(record)
