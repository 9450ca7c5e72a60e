import math

import numpy as np
import pytest

from meas.tone import MeasurementError
from meas.trim import decision_levels, measure, signed_offsets
from meas.trim_compare import compare, samples
from meas.trim_compare import main as trim_compare_main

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


# DECISION LEVELS AND SIGNED OFFSETS

def stepped_record(levels, release=100e-9):
    """A record whose IF difference holds one level through each decision's low clock phase."""
    columns = record(release=release)
    time = columns["time"]
    ifd = np.zeros_like(time)
    for index, level in enumerate(levels):
        fall = 200e-9 + 50e-9 * index
        ifd[(time > fall - 20e-9) & (time < fall + 20e-9)] = level
    columns["ifd"] = ifd
    return columns


def test_decision_levels_are_read_at_the_six_falling_edges_in_order():
    levels = [0.004, -0.002, 0.001, 0.0005, -0.00025, 0.003]
    assert decision_levels(stepped_record(levels), VDD) == pytest.approx(levels, abs=1e-9)


def test_too_few_decisions_fail():
    columns = record(done=280e-9)
    with pytest.raises(MeasurementError):
        decision_levels(columns, VDD)


def test_signed_offsets_keep_their_signs():
    untrimmed, residual = signed_offsets(record(untrimmed=0.020, residual=-0.0015), VDD)
    assert untrimmed == pytest.approx(0.020, abs=5e-5)
    assert residual == pytest.approx(-0.0015, abs=5e-5)


def test_a_later_settle_reads_a_later_window():
    columns = record(residual=0.001)
    columns["ifd"][columns["time"] > 540e-9] += 0.002
    assert signed_offsets(columns, VDD, 40e-9)[1] == pytest.approx(0.001, abs=5e-5)
    assert signed_offsets(columns, VDD, 70e-9)[1] == pytest.approx(0.003, abs=5e-5)


# COMPARISON

def test_compare_gives_the_candidate_minus_the_reference():
    reference = {"untrimmed": 0.010, "residual": 0.001, "decisions": np.array([0.0, 0.001]), "code": 30}
    candidate = {"untrimmed": 0.012, "residual": 0.0005, "decisions": np.array([-0.003, 0.002]), "code": 31}
    delta = compare(reference, candidate)
    assert delta["untrimmed"] == pytest.approx(0.002)
    assert delta["residual"] == pytest.approx(-0.0005)
    assert delta["decision"] == pytest.approx(0.003)
    assert not delta["same_code"]
    swapped = compare(candidate, reference)
    assert swapped["untrimmed"] == pytest.approx(-0.002)
    assert swapped["decision"] == pytest.approx(0.003)


def test_a_folder_without_records_fails(tmp_path):
    with pytest.raises(MeasurementError):
        samples(tmp_path)
    assert trim_compare_main(["trim_compare", "1.8", str(tmp_path), str(tmp_path)]) == 1


def test_a_garbled_record_fails(tmp_path):
    for folder in ("a", "b"):
        run = tmp_path / folder / "tt_sample_1"
        run.mkdir(parents=True)
        (run / "trim.txt").write_text("0 1 2\nnot numbers\n")
    assert trim_compare_main(["trim_compare", "1.8", str(tmp_path / "a"), str(tmp_path / "b")]) == 1
