import math

import numpy as np
import pytest

from meas import model
from meas.tone import MeasurementError


# DECKS AND OUTPUT

def test_compose_inserts_the_corner_and_drops_the_listed_cells():
    source = "title line\n.include benches/package.spice\n.include ip/alrmix_core.spice\n.include ip/alrmix.spice\nR1 a 0 1\n"
    deck = model.compose(source, "/run/header.spice", "/run/cells.spice", {"alrmix_core"})
    lines = deck.splitlines()
    assert lines[0] == "title line"
    assert lines[1] == '.include "/run/header.spice"'
    assert lines[2] == '.include "/run/cells.spice"'
    assert not any("alrmix_core.spice" in line for line in lines)
    assert f'.include "{model.ROOT}/benches/package.spice"' in lines
    assert f'.include "{model.ROOT}/ip/alrmix.spice"' in lines


def test_compose_needs_a_title_line():
    with pytest.raises(MeasurementError):
        model.compose(".include benches/package.spice\n", "h", "n", set())


def test_figures_are_read_by_name():
    values = model.parse_figures("noise\ngm = 0.0101\nrl = 708.2\n", ["rl", "gm"])
    assert values == {"rl": 708.2, "gm": 0.0101}


@pytest.mark.parametrize("text", ["gm = 0.01\n", "gm = 0.01\nrl = nan\n", "gm = 0.01\nrl = 7o8\n",
                                  "gm = 0.01\nrl = 1\nrl = 2\n", ""])
def test_missing_or_garbled_figures_fail(text):
    with pytest.raises(MeasurementError):
        model.parse_figures(text, ["gm", "rl"])


# NETWORKS

def network_response(frequency, series_ohm, coupling_f, shunt_f):
    s = 2j * math.pi * frequency
    impedance = series_ohm + 1 / (s * coupling_f) + 1 / (s * shunt_f)
    return 1 / impedance, (1 / (s * shunt_f)) / impedance


def test_network_known_answer():
    admittance, ratio = network_response(2.45e9, 0.5, 20e-12, 0.7e-12)
    series_ohm, coupling_f, shunt_f = model.fit_network(2.45e9, admittance, ratio)
    assert series_ohm == pytest.approx(0.5, rel=1e-6)
    assert coupling_f == pytest.approx(20e-12, rel=1e-3)
    assert shunt_f == pytest.approx(0.7e-12, rel=1e-3)


def test_network_catches_a_factor_of_two_in_the_shunt():
    admittance, ratio = network_response(2.44e9, 1e-3, 1e-12, 1.2e-12)
    _, coupling_f, shunt_f = model.fit_network(2.44e9, admittance, ratio)
    assert shunt_f == pytest.approx(1.2e-12, rel=1e-3)
    assert coupling_f == pytest.approx(1e-12, rel=1e-3)


@pytest.mark.parametrize("admittance, ratio", [(0, 0.9), (-1j * 1e-3, 0.9), (1j * 1e-3, 1.2), (1j * 1e-3, 0.0)])
def test_network_without_a_capacitive_divider_fails(admittance, ratio):
    with pytest.raises(MeasurementError):
        model.fit_network(2.45e9, admittance, ratio)


def test_loads_known_answer():
    def side(frequency):
        return 1 / (1 / 640 + 2j * math.pi * frequency * 0.45e-12)

    load_ohm, capacitance = model.fit_loads(side(10e6), side(100e6), 10e6, 100e6)
    assert load_ohm == pytest.approx(640, rel=1e-9)
    assert capacitance == pytest.approx(0.45e-12, rel=1e-9)


def test_lo_gate_amplitude_is_the_divided_emf_behind_a_light_load():
    pad = abs(1 + 2j * math.pi * model.LO_HZ * model.PACKAGE_OHM * model.PAD_F)
    assert model.lo_gate_amplitude(1e-18, 3e-18) == pytest.approx(model.LO_EMF * 0.25 / pad, rel=1e-4)


# DRAIN NODE, STEERING, HEADROOM

def test_drain_known_answer():
    omega = 2 * math.pi * model.RF_HZ
    fall = 0.01 / (0.01 + 1j * omega * 0.3e-12)
    conductance, capacitance = model.fit_drain(9e-3, 9e-3 * fall, 100.0 + 0j)
    assert conductance == pytest.approx(0.01)
    assert capacitance == pytest.approx(0.3e-12, rel=1e-9)


def test_drain_with_no_fall_has_no_capacitance_and_a_dead_node_fails():
    assert model.fit_drain(9e-3, 9.1e-3, 100.0)[1] == 0.0
    with pytest.raises(MeasurementError):
        model.fit_drain(9e-3, 8e-3, -100.0)


@pytest.mark.parametrize("vsw", [0.05, 0.1])
def test_steering_known_answer(vsw):
    x = np.linspace(-0.8, 0.8, 1601)
    current = 2e-4 * np.tanh(x / vsw)
    assert model.fit_steering(x, current, 0.54) == pytest.approx(vsw, rel=2e-3)


def test_steering_outside_its_sweep_or_without_current_fails():
    x = np.arange(-0.8, 0.8001, 0.01)
    with pytest.raises(MeasurementError):
        model.fit_steering(x, np.tanh(x / 0.1), 0.9)
    with pytest.raises(MeasurementError):
        model.fit_steering(x, np.zeros_like(x), 0.5)


def test_running_drain_known_answer_and_a_doubled_conversion_fails():
    omega = 2 * math.pi * model.RF_HZ
    fall = abs(0.01 / (0.01 + 1j * omega * 0.4e-12))
    conversion = 1.2 / 2 * fall
    assert model.fit_running_drain(conversion, 1.2, 0.01) == pytest.approx(0.4e-12, rel=1e-9)
    assert model.fit_running_drain(1.2 / 2, 1.2, 0.01) == 0.0
    with pytest.raises(MeasurementError):
        model.fit_running_drain(2 * conversion, 1.2, 0.01)
    with pytest.raises(MeasurementError):
        model.fit_running_drain(0.0, 1.2, 0.01)


def test_headroom_known_answer():
    voltage = np.arange(0.05, 1.5, 0.005)
    current = 0.7e-3 * np.array([model.headroom(v, 0.35, 0.06) for v in voltage])
    knee, soft = model.fit_headroom(voltage, current, 1.35)
    assert knee == pytest.approx(0.35, abs=1e-4)
    assert soft == pytest.approx(0.06, rel=1e-2)


def test_headroom_that_never_halves_fails():
    voltage = np.arange(0.05, 1.5, 0.005)
    with pytest.raises(MeasurementError):
        model.fit_headroom(voltage, np.full_like(voltage, 1e-3), 1.35)


# THIRD-ORDER TERM

def two_tone(k3, amplitudes, frequencies=(10e6, 15e6)):
    """IF-like tones of i = v - k3 v^3 with the tones shifted down to 10 and 15 MHz."""
    time = np.linspace(0, 200e-9, 20001)
    v = amplitudes[0] * np.cos(2 * np.pi * frequencies[0] * time) + amplitudes[1] * np.cos(2 * np.pi * frequencies[1] * time)
    current = v - k3 * v ** 3

    def tone(frequency):
        return 2 * abs(np.trapezoid(current * np.exp(-2j * np.pi * frequency * time), time)) / 200e-9

    return [tone(frequencies[0]), tone(frequencies[1])], [tone(5e6), tone(20e6)]


@pytest.mark.parametrize("amplitudes", [(0.05, 0.05), (0.04, 0.06), (0.06, 0.04)])
def test_k3_known_answer_in_both_orders(amplitudes):
    fundamental, im3 = two_tone(4.0, amplitudes)
    assert model.fit_k3(list(amplitudes), fundamental, im3) == pytest.approx(4.0, rel=1e-3)


def test_k3_takes_the_larger_side():
    assert model.fit_k3([0.05, 0.05], [1.0, 1.0], [1e-3, 2e-3]) > model.fit_k3([0.05, 0.05], [1.0, 1.0], [1e-3, 1e-3])
    assert model.fit_k3([0.05, 0.05], [1.0, 1.0], [2e-3, 1e-3]) == model.fit_k3([0.05, 0.05], [1.0, 1.0], [1e-3, 2e-3])


def test_k3_with_a_missing_tone_fails():
    with pytest.raises(MeasurementError):
        model.fit_k3([0.05, 0.05], [1.0, 1.0], [0.0, 1e-3])


def test_two_tone_record_missing_or_garbled_fails(tmp_path):
    with pytest.raises(MeasurementError):
        model.two_tone_figures(str(tmp_path / "absent.txt"))
    garbled = tmp_path / "two_tone.txt"
    garbled.write_text("0 1 0 2\n1e-9 x 1e-9 3\n")
    with pytest.raises(MeasurementError):
        model.two_tone_figures(str(garbled))


def test_bench_without_its_run_folder_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert model.main(["model"]) == 1


# SIMULATOR FAILURES

def fake_ngspice(tmp_path, monkeypatch, text, status):
    tool = tmp_path / "bin" / "ngspice"
    tool.parent.mkdir()
    tool.write_text(f"#!/bin/sh\nprintf '%s\\n' '{text}'\nexit {status}\n")
    tool.chmod(0o755)
    monkeypatch.setenv("PATH", f"{tool.parent}:/usr/bin:/bin")


@pytest.mark.parametrize("text, status", [("gm = 1", 1), ("Error: unknown subckt", 0),
                                          ("doAnalyses: TRAN:  Timestep too small", 0),
                                          ("Note: Transient op started", 0)])
def test_a_failed_simulation_fails(tmp_path, monkeypatch, text, status):
    fake_ngspice(tmp_path, monkeypatch, text, status)
    with pytest.raises(MeasurementError):
        model.run_deck(str(tmp_path), "deck", "title\n.end\n")


def test_a_clean_simulation_returns_its_output(tmp_path, monkeypatch):
    fake_ngspice(tmp_path, monkeypatch, "gm = 1", 0)
    assert "gm = 1" in model.run_deck(str(tmp_path), "deck", "title\n.end\n")
