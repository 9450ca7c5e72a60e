import math

import numpy as np
import pytest

from meas import stability
from meas.tone import MeasurementError

FREQUENCY = np.logspace(1, 11, 401)
RO = 50e3
RB = 200e3


def transconductance(g0, poles_hz, sign=1):
    s = 2j * math.pi * FREQUENCY
    gm = sign * g0 * np.ones_like(s)
    for pole in poles_hz:
        gm = gm / (1 + s / (2 * math.pi * pole))
    return gm


def runs(gm):
    """The two injections into a loop of gm(s) from the gates' side b into the driver side a.

    The driver is a current gm v_b out of a into RO, the gates load b with RB, and the break source sets
    v_a - v_b = 1 V; the true loop gain is gm (RO || RB).
    """
    load = -1 / (1 + RO * gm + RO / RB)
    driver = load + 1
    voltage_wire = load / RB
    common = 1 / (gm + 1 / RO + 1 / RB)
    current_wire = common / RB
    return (driver, load, voltage_wire), (common, common, current_wire)


def second_order(t0, f1, f2):
    """Unity-gain frequency and phase margin of t0 / ((1 + s/w1)(1 + s/w2))."""
    a, b = f1 ** 2, f2 ** 2
    linear = 1 / a + 1 / b
    u = (-linear + math.sqrt(linear ** 2 - 4 * (1 - t0 ** 2) / (a * b))) * a * b / 2
    unity = math.sqrt(u)
    return unity, 180 - math.degrees(math.atan(unity / f1) + math.atan(unity / f2))


def write_run(path, columns):
    data = [FREQUENCY]
    for values in columns:
        data += [FREQUENCY, values.real, values.imag]
    np.savetxt(path, np.column_stack(data[1:]))


def write_loop(folder, name, gm):
    voltage, current = runs(gm)
    write_run(folder / f"loop_{name}_v.txt", voltage)
    write_run(folder / f"loop_{name}_i.txt", current)


ON = {"op_iref_ua": 14.2, "op_loop_ua": 9.4}


# LOOP GAIN

def test_the_two_injections_give_the_loop_gain_of_a_loaded_loop():
    gm = transconductance(2e-3, [1e3, 60e3])
    (driver, load, _), (_, _, wire) = runs(gm)
    gain = stability.loop_gain((driver, load), wire)
    expected = gm * RO * RB / (RO + RB)
    assert np.allclose(gain, expected, rtol=1e-9)
    # the voltage injection alone reads the unloaded gain, RO/RB high
    assert abs(-driver[0] / load[0]) == pytest.approx(2e-3 * RO + RO / RB, rel=1e-3)


def test_a_second_order_loop_has_its_textbook_margin():
    gm = transconductance(2e-3, [1e3, 60e3])
    (driver, load, _), (_, _, wire) = runs(gm)
    pm, unity, peak = stability.margin(FREQUENCY, stability.loop_gain((driver, load), wire))
    expected_unity, expected_pm = second_order(2e-3 * RO * RB / (RO + RB), 1e3, 60e3)
    assert unity == pytest.approx(expected_unity, rel=0.01)
    assert pm == pytest.approx(expected_pm, abs=0.3)
    assert 40 < pm < 60
    assert peak == pytest.approx(80, rel=1e-3)


def test_a_loop_below_unity_counts_as_180_degrees():
    gain = transconductance(0.65 / 40e3, [1e6], sign=-1) * 40e3
    assert stability.margin(FREQUENCY, gain) == (180.0, None, pytest.approx(0.65))


def test_positive_feedback_above_unity_has_no_margin():
    gain = transconductance(10, [1e6], sign=-1)
    pm, unity, _ = stability.margin(FREQUENCY, gain)
    assert pm == 0.0
    assert unity is None


def test_a_sweep_that_ends_above_unity_fails():
    with pytest.raises(MeasurementError):
        stability.margin(FREQUENCY[:100], transconductance(100, [1e3]))


@pytest.mark.parametrize("first, last", [(150, 100), (100, 150)])
def test_the_worst_of_several_crossings_is_kept(first, last):
    # the gain falls through unity near 10**2.84 Hz, rises through it at 10**5 Hz with a phase of -90 degrees
    # and falls again near 10**6.26 Hz; the phase is flat at each crossing
    decade = np.log10(FREQUENCY)
    magnitude = 10 ** np.interp(decade, [1, 4, 6, 8, 11], [math.log10(3), math.log10(0.5), math.log10(2), -2, -5])
    phase = np.interp(decade, [1, 2.5, 3.2, 4.5, 5.5, 6.0, 11], [0, -first, -first, -90, -90, -last, -last])
    pm, unity, peak = stability.margin(FREQUENCY, magnitude * np.exp(1j * np.radians(phase)))
    assert pm == pytest.approx(30, abs=0.01)
    worst = 2.84 if first > last else 6.26
    assert math.log10(unity) == pytest.approx(worst, abs=0.01)
    assert peak == pytest.approx(3, rel=1e-6)


# FILES AND FIGURES

@pytest.mark.parametrize("margins", [("first", "second"), ("second", "first")])
def test_the_least_margin_of_the_loops_is_the_figure(tmp_path, margins):
    loops = {
        "first": transconductance(2e-3, [1e3, 60e3]),     # about 47 degrees
        "second": transconductance(2e-3, [1e3, 1e6]),   # about 85 degrees
    }
    for name in margins:
        write_loop(tmp_path, name, loops[name])
    breaks = [stability.Break(name, "m", "d", "g", "s", "b") for name in margins]
    values = stability.figures(tmp_path, breaks, ON)
    assert values["phase_margin_deg"] == pytest.approx(values["first_pm_deg"])
    assert values["first_pm_deg"] < values["second_pm_deg"] - 20
    assert values["first_ugf_mhz"] == pytest.approx(second_order(80, 1e3, 60e3)[0] / 1e6, rel=0.01)
    assert values["first_dc_gain"] == pytest.approx(80, rel=1e-3)


def test_a_loop_below_unity_prints_no_unity_gain_frequency(tmp_path):
    write_loop(tmp_path, "core", transconductance(-0.65 / 40e3, [1e6]))
    values = stability.figures(tmp_path, [stability.Break("core", "m", "d", "g", "s", "b")], ON)
    assert values["core_pm_deg"] == 180
    assert "core_ugf_mhz" not in values
    assert values["core_dc_gain"] == pytest.approx(-0.65, rel=1e-3)


def test_the_zero_current_state_fails(tmp_path):
    write_loop(tmp_path, "core", transconductance(2e-3, [1e3, 60e3]))
    with pytest.raises(MeasurementError):
        stability.figures(tmp_path, [stability.Break("core", "m", "d", "g", "s", "b")],
                          {"op_iref_ua": 1e-6, "op_loop_ua": 9.4})


def test_a_missing_run_fails(tmp_path):
    voltage, _ = runs(transconductance(2e-3, [1e3, 60e3]))
    write_run(tmp_path / "loop_core_v.txt", voltage)
    with pytest.raises(MeasurementError):
        stability.figures(tmp_path, [stability.Break("core", "m", "d", "g", "s", "b")], ON)


@pytest.mark.parametrize("damage", ["columns", "nan", "order", "text", "short"])
def test_a_garbled_run_fails(tmp_path, damage):
    voltage, _ = runs(transconductance(2e-3, [1e3, 60e3]))
    path = tmp_path / "run.txt"
    write_run(path, voltage)
    data = np.loadtxt(path)
    if damage == "columns":
        np.savetxt(path, data[:, :6])
    elif damage == "nan":
        data[10, 4] = np.nan
        np.savetxt(path, data)
    elif damage == "order":
        np.savetxt(path, data[::-1])
    elif damage == "text":
        path.write_text(path.read_text().replace("e+0", "x+0", 3))
    else:
        np.savetxt(path, data[:5])
    with pytest.raises(MeasurementError):
        stability.read_run(path)


# NETLIST

NETLIST = """* extracted
.subckt alrmix_bias vdd vss vbg vlo vbp
X0 vbt vty vtx vss sky130_fd_pr__nfet_01v8_lvt ad=4.64 pd=32.58 as=4.64 ps=32.58 w=16 l=0.5
X1 vbp ng ns vss sky130_fd_pr__nfet_01v8 ad=0.145 pd=1.58
+ as=0.145 ps=1.58 w=0.5 l=0.3
X2 vbp ng ns vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.3
C0 vty vss 1e-15
.ends
"""
SCHEMATIC = """.subckt alrmix_bias vdd vss vbg vlo vbp
XMN2a vbp ng ns vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.3 ; unit
XMN2b vbp ng ns vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.3
XMTB vbt vty vtx vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.5
.ends alrmix_bias
"""
LOOPS = [stability.Break("threshold", "sky130_fd_pr__nfet_01v8_lvt", "vbt", "vty", "vtx", "vss"),
         stability.Break("core", "sky130_fd_pr__nfet_01v8", "vbp", "ng", "ns", "vss")]


def test_breaks_move_every_gate_of_a_loop_and_add_its_sources():
    text = stability.insert_breaks(NETLIST, LOOPS, SCHEMATIC)
    lines = text.splitlines()
    assert "X0 vbt threshold_b vtx vss sky130_fd_pr__nfet_01v8_lvt ad=4.64 pd=32.58 as=4.64 ps=32.58 w=16 l=0.5" in lines
    assert sum(line.startswith(("X1 vbp core_b ns", "X2 vbp core_b ns")) for line in lines) == 2
    assert "vbreak_core core_a core_b dc 0 ac 0" in lines
    assert "vprobe_threshold vty threshold_a dc 0" in lines
    assert "ibreak_threshold vss threshold_a dc 0 ac 0" in lines
    assert lines.index("ibreak_core vss core_a dc 0 ac 0") < lines.index(".ends")
    assert "C0 vty vss 1e-15" in lines


def test_a_loop_whose_devices_differ_from_the_schematic_fails():
    with pytest.raises(MeasurementError):
        stability.insert_breaks(NETLIST.replace("X2 vbp ng ns", "X2 vbp ng vss"), LOOPS, SCHEMATIC)
    with pytest.raises(MeasurementError):
        stability.insert_breaks(NETLIST.replace("X0 vbt vty", "X0 vbt vtx"), LOOPS, SCHEMATIC)


def test_a_netlist_without_the_bias_fails():
    with pytest.raises(MeasurementError):
        stability.insert_breaks(NETLIST.replace("alrmix_bias", "other"), LOOPS, SCHEMATIC)
