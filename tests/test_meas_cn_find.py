import math

import numpy as np
import pytest

from meas.cn_find import (LO_HZ, MACRO_REFERENCE, REFERENCE, TOP, WINDOW, deck_text, line_figures, main, phasor,
                          read_log, reading, rounded_code, same_sample, trim_null, zero_code)
from meas.tone import MeasurementError


def line(zero, slope=complex(0.4e-6, 7.0e-6), stray=0.0):
    """A difference linear in the bank code, zero at one code, plus a part at right angles that no code moves."""
    direction = slope / abs(slope)
    return lambda code: slope * (code - zero) + 1j * direction * stray


def test_phasor_of_a_known_tone():
    time = np.arange(0, 20e-9, 10e-12)
    # a DC level and the second harmonic must not leak into the tone
    signal = 3e-6 * np.cos(2 * math.pi * LO_HZ * time + 0.7) + 0.08 + 1e-4 * np.cos(4 * math.pi * LO_HZ * time)
    value = phasor(time, signal, LO_HZ, *WINDOW)
    assert abs(value) == pytest.approx(3e-6, rel=1e-6)
    assert np.angle(value) == pytest.approx(0.7, abs=1e-6)
    sine = phasor(time, 2e-6 * np.sin(2 * math.pi * LO_HZ * time), LO_HZ, *WINDOW)
    assert sine.real == pytest.approx(0, abs=1e-8)
    assert sine.imag == pytest.approx(-2e-6, rel=1e-6)


@pytest.mark.parametrize("zero", [13.4, 0.2, 30.7, -0.3])
@pytest.mark.parametrize("codes", [(8, 23), (23, 8)])
def test_zero_code_of_a_known_line(zero, codes):
    difference = line(zero, stray=3e-6)
    first, second = codes
    assert zero_code(first, difference(first), second, difference(second)) == pytest.approx(zero, abs=1e-9)


def test_zero_code_of_a_reversed_slope():
    difference = line(21.6, slope=complex(-5e-6, 2e-6))
    assert zero_code(8, difference(8), 23, difference(23)) == pytest.approx(21.6, abs=1e-9)


def test_zero_code_needs_two_codes_and_a_moving_difference():
    with pytest.raises(MeasurementError):
        zero_code(8, 1e-6, 8, 2e-6)
    with pytest.raises(MeasurementError):
        zero_code(8, 1e-6 + 1e-6j, 23, 1e-6 + 1e-6j)


def test_line_figures_in_code_steps():
    difference = line(13.4, slope=complex(0, 7e-6), stray=1.4e-6)
    figures = line_figures(8, difference(8), 23, difference(23), 13, difference(13) + 3.5e-6j)
    assert figures["step_uv"] == pytest.approx(7.0)
    assert figures["stray_codes"] == pytest.approx(0.2)
    assert figures["line_error_codes"] == pytest.approx(0.5)
    # 0.2 codes at right angles and 0.1 along the line are left at code 13
    assert figures["found_left_codes"] == pytest.approx(math.hypot(0.2, 0.1))


def test_rounded_code_and_its_range():
    assert rounded_code(13.49, 31) == 13
    assert rounded_code(13.5, 31) == 14
    assert rounded_code(-0.4, 31) == 0
    assert rounded_code(31.4, 31) == 31
    for value in (-0.6, 31.6, math.nan):
        with pytest.raises(MeasurementError):
            rounded_code(value, 31)


def test_trim_null_interpolates_between_the_ends():
    assert trim_null(-0.080, 0.080) == 32
    assert trim_null(-0.060, 0.100) == 24
    assert trim_null(-0.100, 0.060) == 39
    with pytest.raises(MeasurementError):
        trim_null(0.080, -0.080)
    with pytest.raises(MeasurementError):
        trim_null(0.010, 0.090)


def test_log_needs_its_check_point():
    check, table = read_log("cn_op -0.0637694\ncn_iso 7 62.86\ncn_iso 8 68.52\n")
    assert check == pytest.approx(-0.0637694)
    assert table == {7: 62.86, 8: 68.52}
    for text in ("cn_iso 7 62.86", "cn_op -0.06\ncn_op -0.06", "cn_op x", "cn_op 0\ncn_iso 7 62.86\ncn_iso 7 62.9"):
        with pytest.raises(MeasurementError):
            read_log(text)


def test_a_moved_check_point_fails():
    same_sample(-0.0637694, -0.0637694 + 1e-10, "banked")
    with pytest.raises(MeasurementError):
        same_sample(-0.0637694, -0.0637704, "banked")


def test_reading_a_record(tmp_path):
    time = np.arange(0, 20e-9 + 5e-12, 10e-12)
    lo = 5e-6 * np.cos(2 * math.pi * LO_HZ * time - 1.0)
    ifd = np.full_like(time, -0.0805)
    np.savetxt(tmp_path / "cn_d00_b08.txt", np.column_stack([time, lo, time, ifd]))
    value, offset = reading(tmp_path, 0, 8)
    assert abs(value) == pytest.approx(5e-6, rel=1e-6)
    assert np.angle(value) == pytest.approx(-1.0, abs=1e-6)
    assert offset == pytest.approx(-0.0805)


def test_a_missing_or_garbled_record_fails(tmp_path):
    with pytest.raises(MeasurementError):
        reading(tmp_path, 63, 8)
    (tmp_path / "cn_d63_b08.txt").write_text("0 1 0 1\n1e-9 x 1e-9 2\n")
    with pytest.raises(MeasurementError):
        reading(tmp_path, 63, 8)
    short = np.arange(0, 12e-9, 10e-12)
    np.savetxt(tmp_path / "cn_d00.txt", np.column_stack([short, short, short, short]))
    with pytest.raises(MeasurementError):
        reading(tmp_path, 0)


def test_without_its_environment_the_bench_fails(monkeypatch, capsys):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD"):
        monkeypatch.delenv(name, raising=False)
    assert main(["cn_find"]) == 1
    assert "cn_find:" in capsys.readouterr().err


@pytest.mark.parametrize("argv", [["--codes", "8"], ["--codes", "8,8"], ["--codes", "8,32"], ["--held", "40"]])
def test_bad_arguments_stop_the_bench(argv):
    with pytest.raises(SystemExit) as stop:
        main(["cn_find"] + argv)
    assert stop.value.code != 0


def test_the_macro_deck_takes_the_netlist_top_and_the_bare_twin(tmp_path):
    setting = {"header": tmp_path / "header.spice", "netlist": tmp_path / "netlist.spice"}
    template = tmp_path / "template.spice"
    template.write_text("Xdut vdd 0 alrmix\n.nodeset v(xdut.xcomp.state)=0 v(xref.xcomp.state)=0\n")
    macro = deck_text(setting, template, ".control\n.endc", top=None)
    assert str(MACRO_REFERENCE) in macro and str(TOP) not in macro and str(REFERENCE) not in macro
    assert macro.index(str(setting["netlist"])) < macro.index(str(MACRO_REFERENCE))
    assert ".nodeset v(xdut.xcomp_state)=0 v(xref.xbare.xcomp_state)=0" in macro
    schematic = deck_text(setting, template, ".control\n.endc")
    assert str(TOP) in schematic and str(REFERENCE) in schematic and str(MACRO_REFERENCE) not in schematic
    assert ".nodeset v(xdut.xcomp.state)=0 v(xref.xcomp.state)=0" in schematic
