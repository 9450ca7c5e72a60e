import math

import numpy as np
import pytest

from meas.tone import MeasurementError
from meas.trim import measure

VDD = 1.8


def record(code=37, untrimmed=-0.020, residual=0.0015, release=100e-9, done=480.2e-9, stop=650e-9):
    time = np.linspace(0, stop, 650001)
    clk = np.where(((time - 25e-9) % 50e-9) < 25e-9, VDD, 0.0)
    clk[time < 25e-9] = 0.0
    ifd = np.where(time < release, untrimmed, residual) + 0.005 * np.sin(2 * math.pi * 2.44e9 * time)
    columns = {
        "time": time,
        "ifd": ifd,
        "rstn": np.where(time < release, 0.0, VDD),
        "done": np.where(time < done, 0.0, VDD),
        "clk": clk,
    }
    for bit in range(6):
        columns[f"d{bit}"] = np.full_like(time, VDD if code >> bit & 1 else 0.0)
    return columns


def test_offsets_cycles_and_code_of_a_known_record():
    figures = measure(record(), VDD)
    assert figures["untrimmed_mv"] == pytest.approx(20.0, abs=0.05)
    assert figures["residual_mv"] == pytest.approx(1.5, abs=0.05)
    assert figures["cycles"] == 8
    assert figures["code"] == 37
    assert figures["spare_codes"] == 26


def test_offsets_are_absolute_in_either_sign():
    figures = measure(record(untrimmed=0.020, residual=-0.0015), VDD)
    assert figures["untrimmed_mv"] == pytest.approx(20.0, abs=0.05)
    assert figures["residual_mv"] == pytest.approx(1.5, abs=0.05)


@pytest.mark.parametrize("code, spare", [(10, 10), (53, 10), (40, 23), (23, 23), (0, 0), (63, 0)])
def test_spare_codes_take_the_nearer_end(code, spare):
    assert measure(record(code=code), VDD)["spare_codes"] == spare


def test_a_search_that_never_ends_fails():
    with pytest.raises(MeasurementError):
        measure(record(done=700e-9), VDD)


def test_a_bit_between_levels_fails():
    columns = record()
    columns["d3"] = np.full_like(columns["time"], 0.9)
    with pytest.raises(MeasurementError):
        measure(columns, VDD)


def test_two_releases_fail():
    columns = record()
    columns["rstn"][(columns["time"] > 300e-9) & (columns["time"] < 310e-9)] = 0.0
    with pytest.raises(MeasurementError):
        measure(columns, VDD)
