import math

import pytest

from meas.cn_cal import best_code, control, figures, main, read_log, spare_codes
from meas.tone import MeasurementError


def null_table(centre, depth=70.0, slope=1.5):
    """Isolation in dB with its deepest point at one code."""
    return {code: depth - slope * abs(code - centre) for code in range(32)}


def log_of(table, bare):
    lines = ["Doing analysis at TEMP = 27.000000 and TNOM = 27.000000"]
    for code, value in table.items():
        lines.append(f"cn_iso {code} {value}")
        if code == 0:
            lines.append(f"cn_bare {bare}")
    return "\n".join(lines)


def test_best_code_improvement_and_spare_of_a_known_table():
    result = figures(null_table(13), 28.0)
    assert result["best_code"] == 13
    assert result["spare_codes"] == 13
    assert result["improvement_db"] == pytest.approx(42.0)
    assert result["improvement_code10_db"] == pytest.approx(37.5)
    assert result["improvement_code31_db"] == pytest.approx(15.0)


@pytest.mark.parametrize("centre, spare", [(0, 0), (31, 0), (1, 1), (30, 1), (20, 11)])
def test_best_at_either_end(centre, spare):
    table = null_table(centre)
    assert best_code(table) == centre
    assert spare_codes(best_code(table)) == spare


def test_best_in_both_orders():
    rising = {code: 30.0 + code for code in range(32)}
    falling = {code: 61.0 - code for code in range(32)}
    assert best_code(rising) == 31
    assert best_code(falling) == 0
    rising[4], rising[27] = 90.0, 89.0
    assert best_code(rising) == 4
    rising[4], rising[27] = 89.0, 90.0
    assert best_code(rising) == 27


def test_log_is_read_back():
    table, bare = read_log(log_of(null_table(7), 28.44))
    assert bare == pytest.approx(28.44)
    assert figures(table, bare)["best_code"] == 7


def test_a_missing_code_fails():
    table = null_table(7)
    del table[19]
    with pytest.raises(MeasurementError):
        figures(*read_log(log_of(table, 28.0)))


@pytest.mark.parametrize("text", [
    "cn_iso 3 nan\ncn_bare 28",
    "cn_iso 3 40.1 extra\ncn_bare 28",
    "cn_iso three 40.1\ncn_bare 28",
    "cn_iso 3 40.1\ncn_iso 3 40.2\ncn_bare 28",
    "cn_iso 3 40.1",
    "cn_iso 3 40.1\ncn_bare 28\ncn_bare 29",
])
def test_a_garbled_log_fails(text):
    with pytest.raises(MeasurementError):
        read_log(text)


def test_a_code_outside_the_bank_fails():
    table = null_table(7)
    table[32] = 99.0
    with pytest.raises(MeasurementError):
        best_code(table)
    with pytest.raises(MeasurementError):
        spare_codes(32)


def test_a_bare_core_without_a_figure_fails():
    with pytest.raises(MeasurementError):
        figures(null_table(7), math.nan)


def test_the_bits_of_each_code():
    lines = control(1.62).splitlines()
    assert lines.count("ac lin 1 2.45g 2.45g") == 32
    alters = [line for line in lines if line.startswith("alter")]
    # code 21 is cn4, cn2 and cn0 high
    assert alters[21 * 5:22 * 5] == ["alter vcn0 dc = 1.62", "alter vcn1 dc = 0", "alter vcn2 dc = 1.62",
                                     "alter vcn3 dc = 0", "alter vcn4 dc = 1.62"]
    assert alters[:5] == [f"alter vcn{bit} dc = 0" for bit in range(5)]
    assert alters[-5:] == [f"alter vcn{bit} dc = 1.62" for bit in range(5)]


def test_without_its_environment_the_bench_fails(monkeypatch, capsys):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD"):
        monkeypatch.delenv(name, raising=False)
    assert main(["cn_cal"]) == 1
    assert "cn_cal:" in capsys.readouterr().err
