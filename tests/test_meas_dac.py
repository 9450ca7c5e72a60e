import numpy as np
import pytest

from meas.dac import main, nonlinearity, read_sweep
from meas.tone import MeasurementError

LSB = -3.4e-3


def ramp(steps):
    return np.concatenate([[0.11], 0.11 + np.cumsum(steps)])


def write(path, codes, levels):
    np.savetxt(path, np.column_stack([codes, levels]))
    return path


def test_an_ideal_ramp_has_no_nonlinearity():
    figures = nonlinearity(ramp(np.full(63, LSB)))
    assert figures["dnl_lsb"] == pytest.approx(0, abs=1e-9)
    assert figures["inl_lsb"] == pytest.approx(0, abs=1e-9)
    assert figures["lsb_mv"] == pytest.approx(3.4, rel=1e-9)


@pytest.mark.parametrize("sign", [1, -1])
def test_one_step_of_one_and_a_half_lsb_reads_half_an_lsb_at_its_code(sign):
    steps = np.full(63, sign * LSB)
    steps[31] *= 1.5
    figures = nonlinearity(ramp(steps))
    # the end-point LSB grows by 0.5/63 of a step, so the big step reads 1.5/(1 + 0.5/63) - 1
    assert figures["dnl_lsb"] == pytest.approx(0.488, abs=0.002)
    assert figures["dnl_code"] == 32
    assert figures["inl_lsb"] == pytest.approx(0.25, abs=0.01)


@pytest.mark.parametrize("low, high", [(10, 50), (50, 10)])
def test_the_worst_step_wins_whichever_comes_first(low, high):
    steps = np.full(63, LSB)
    steps[low] *= 1.3     # +0.3 LSB
    steps[high] *= 0.3    # -0.7 LSB, the worst
    steps[20] *= 1.4      # keeps the range at 63 LSB
    figures = nonlinearity(ramp(steps))
    assert figures["dnl_lsb"] == pytest.approx(0.7, abs=1e-6)
    assert figures["dnl_code"] == high + 1


def test_a_step_against_the_range_reads_beyond_one_lsb():
    steps = np.full(63, LSB)
    steps[5] = -LSB
    steps[6] = 3 * LSB
    assert nonlinearity(ramp(steps))["dnl_lsb"] == pytest.approx(2.0, abs=1e-6)


def test_a_dac_that_does_not_move_fails():
    with pytest.raises(MeasurementError):
        nonlinearity(np.full(64, 0.1))


def test_a_full_sweep_is_read(tmp_path):
    levels = ramp(np.full(63, LSB))
    assert np.allclose(read_sweep(write(tmp_path / "dac.txt", np.arange(64), levels)), levels)


def test_a_missing_code_fails(tmp_path):
    levels = ramp(np.full(63, LSB))
    path = write(tmp_path / "dac.txt", np.delete(np.arange(64), 40), np.delete(levels, 40))
    with pytest.raises(MeasurementError):
        read_sweep(path)


def test_codes_out_of_order_fail(tmp_path):
    codes = np.arange(64)
    codes[[3, 4]] = codes[[4, 3]]
    with pytest.raises(MeasurementError):
        read_sweep(write(tmp_path / "dac.txt", codes, ramp(np.full(63, LSB))))


def test_a_garbled_file_fails(tmp_path):
    path = tmp_path / "dac.txt"
    path.write_text("0 0.1\n1 nan\nthis is not a number\n")
    with pytest.raises(MeasurementError):
        read_sweep(path)


def test_a_missing_file_fails_the_command(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert main(["dac"]) == 1
    assert "dac:" in capsys.readouterr().err


def test_the_command_prints_the_figures(tmp_path, monkeypatch, capsys):
    steps = np.full(63, LSB)
    steps[31] *= 1.5
    write(tmp_path / "dac.txt", np.arange(64), ramp(steps))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert main(["dac"]) == 0
    out = capsys.readouterr().out
    assert "dnl_lsb = 0.48" in out
    assert "dnl_code = 32" in out
