import math

import numpy as np
import pytest

from meas.model_cal import (LABELS, check_figures, decision, held_offset, lsb, main, model_card, read_blocks,
                            running_figures, trim_parameters, trip_point, trouble)
from meas.tone import MeasurementError

VDD = 1.8
STEP = 3.2e-3


def held_ops(vos_a=1e-3, vos_b=3e-3, step=STEP, vcal=1.6e-3):
    """Operating points of an ideal DAC: code k adds (k - 32) steps, cal takes vcal off."""
    ops = {}
    for state, vos in (("a", vos_a), ("b", vos_b)):
        ops[("op", state, "code32")] = vos
        for bit in range(5):
            ops[("op", state, f"bit{bit}")] = vos + step * 2 ** bit
        ops[("op", state, "code0")] = vos - 32 * step
        ops[("op", state, "cal")] = vos - vcal
    return ops


def log_text(ops, trials, peak=0.268, vlo=1.38, ohms=-1410.0):
    lines = ["Circuit: model_cal", f"lo_peak {peak}", f"vlo {vlo}", f"shift_ohms {ohms}"]
    lines += [f"{key} {state} {label} {value!r}" for (key, state, label), value in ops.items()]
    lines += ["trial " + " ".join(repr(value) for value in trial) for trial in trials]
    return "\n".join(lines) + "\n"


def trials_around(trip, levels):
    """Trials whose comparator turns high above trip, as the latch reports them."""
    return [(level, 0.0, VDD, VDD) if level > trip else (level, VDD, 0.0, 0.0) for level in levels]


BISECTION = [0.0, -3e-3, -1.5e-3, -0.75e-3, -0.375e-3, -0.5625e-3, -0.65625e-3]


# OFFSET AND TRIM

def test_parameters_of_an_ideal_dac():
    parameters = trim_parameters(held_ops(), -4.9e-3)
    assert parameters["vos"] == pytest.approx(-4.9e-3)
    for bit in range(6):
        assert parameters[f"step{bit}"] == pytest.approx(STEP * 2 ** bit)
    assert parameters["vcal"] == pytest.approx(1.6e-3)
    assert lsb(parameters) == pytest.approx(STEP)


def test_steps_and_vcal_are_scaled_and_the_offset_is_not():
    parameters = trim_parameters(held_ops(), -4.9e-3, 0.9)
    assert parameters["vos"] == pytest.approx(-4.9e-3)
    assert parameters["step0"] == pytest.approx(0.9 * STEP)
    assert parameters["step5"] == pytest.approx(0.9 * 32 * STEP)
    assert parameters["vcal"] == pytest.approx(0.9 * 1.6e-3)


@pytest.mark.parametrize("scale", [0.0, -0.9, float("nan")])
def test_a_scale_that_is_not_positive_fails(scale):
    with pytest.raises(MeasurementError):
        trim_parameters(held_ops(), 0.0, scale)


def test_held_offset_is_the_mean_of_both_states_with_its_sign():
    assert held_offset(held_ops(vos_a=-5e-3, vos_b=-4e-3)) == pytest.approx(-4.5e-3)
    assert held_offset(held_ops(vos_a=4e-3, vos_b=5e-3)) == pytest.approx(4.5e-3)


def test_a_dac_that_moves_the_wrong_way_fails():
    with pytest.raises(MeasurementError):
        trim_parameters(held_ops(step=-STEP), 0.0)


def test_a_cal_cell_into_ifp_fails():
    with pytest.raises(MeasurementError):
        trim_parameters(held_ops(vcal=-1.6e-3), 0.0)


@pytest.mark.parametrize("label", LABELS)
def test_a_missing_operating_point_fails(label):
    ops = held_ops()
    del ops[("op", "b", label)]
    with pytest.raises(MeasurementError):
        trim_parameters(ops, 0.0)


# COMPARATOR

def test_trip_point_of_a_bisection():
    trip, width = trip_point(trials_around(-0.7e-3, BISECTION), VDD)
    assert trip == pytest.approx(-0.703e-3, abs=0.05e-3)
    assert width == pytest.approx(0.09375e-3)


def test_trip_point_keeps_its_sign():
    trip, _ = trip_point(trials_around(0.7e-3, [-level for level in BISECTION]), VDD)
    assert trip == pytest.approx(0.703e-3, abs=0.05e-3)


def test_trip_point_does_not_depend_on_the_order_of_trials():
    trials = trials_around(-0.7e-3, BISECTION)
    assert trip_point(trials, VDD) == trip_point(trials[::-1], VDD)


def test_trials_on_one_side_fail():
    with pytest.raises(MeasurementError):
        trip_point(trials_around(-7e-3, BISECTION), VDD)


def test_a_high_decision_below_a_low_one_fails():
    trials = trials_around(-0.7e-3, BISECTION)
    trials[1] = (trials[1][0], 0.0, VDD, VDD)
    with pytest.raises(MeasurementError):
        trip_point(trials, VDD)


def test_a_missing_trial_fails():
    with pytest.raises(MeasurementError):
        trip_point(trials_around(-0.7e-3, BISECTION[:-1]), VDD)


@pytest.mark.parametrize("levels", [(VDD / 2, VDD, VDD), (0.0, 0.0, VDD), (0.0, VDD, 0.0), (VDD, 0.0, VDD)])
def test_an_unclean_decision_fails(levels):
    with pytest.raises(MeasurementError):
        decision(*levels, VDD)


# READING

def test_a_log_is_read_back():
    ops = held_ops()
    trials = trials_around(-0.7e-3, BISECTION)
    read_ops, read_trials, scalars = read_blocks(log_text(ops, trials))
    assert read_ops == ops
    assert read_trials == trials
    assert scalars == {"lo_peak": 0.268, "vlo": 1.38, "shift_ohms": -1410.0}


@pytest.mark.parametrize("line", ["op a code32", "op c code32 0.001", "op a code31 0.001", "op a code32 1e-3x",
                                  "trial 0.001 0 1.8", "op a code32 nan", "lo_peak 0.2"])
def test_a_garbled_line_fails(line):
    with pytest.raises(MeasurementError):
        read_blocks(log_text(held_ops(), []) + line + "\n")


def test_a_missing_peak_fails():
    text = "\n".join(line for line in log_text(held_ops(), []).splitlines() if not line.startswith("lo_peak"))
    with pytest.raises(MeasurementError):
        read_blocks(text)


def test_trouble_in_an_ngspice_log_is_found():
    log = "\n".join([
        "option SCALE: Scale is set to 1e-06 for instance and model parameters",
        "Note: Compatibility modes selected: hs a",
        "op a code32 0.000465827",
        "Note: Starting dynamic gmin stepping",
        "Warning: Dynamic gmin stepping failed",
        "Note: Transient op started",
        "Instance: a.xsearch.asar   Message: d_cosim failed to load simulation binary",
        "Error: no such vector as v(cmp).",
    ])
    assert [line.split()[0] for line in trouble(log)] == ["Warning:", "Note:", "Instance:", "Error:"]


# MODEL

def test_model_card_holds_every_parameter_in_volts():
    card = model_card("alrmix_cal", trim_parameters(held_ops(), 2e-3), -0.7e-3)
    assert card.startswith(".model alrmix_cal alrmix ")
    values = dict(field.split("=") for field in card.split()[3:])
    assert float(values["vos"]) == pytest.approx(2e-3)
    assert float(values["step5"]) == pytest.approx(32 * STEP)
    assert float(values["vcmp"]) == pytest.approx(-0.7e-3)
    assert len(values) == 9


# CHECK

def running_record(mean, stop=100e-9):
    time = np.linspace(0, stop, 100001)
    return {"time": time, "ifd": mean + 5e-3 * np.sin(2 * math.pi * 4.88e9 * time)}


def stepped_record(offset, ohms, stop=35e-9, step_at=22.05e-9):
    """IF difference with the LO ripple, shifted by 5 uA times ohms from step_at."""
    record = running_record(offset, stop)
    record["ifd"] = record["ifd"] + np.where(record["time"] > step_at, 5e-6 * ohms, 0.0)
    return record


def test_running_offset_and_impedance_scale():
    offset, scale = running_figures(stepped_record(2e-3, -1000.0), -1250.0)
    assert offset == pytest.approx(2e-3, abs=1e-6)
    assert scale == pytest.approx(0.8, abs=1e-3)


def test_a_shift_the_other_way_gives_a_negative_scale():
    assert running_figures(stepped_record(2e-3, 1000.0), -1250.0)[1] == pytest.approx(-0.8, abs=1e-3)


def test_a_step_inside_the_offset_window_is_seen():
    offset, _ = running_figures(stepped_record(2e-3, -1000.0, step_at=18e-9), -1250.0)
    assert offset != pytest.approx(2e-3, abs=1e-4)


def test_a_running_record_that_ends_early_fails():
    with pytest.raises(MeasurementError):
        running_figures(stepped_record(2e-3, -1000.0, stop=30e-9), -1250.0)


def checked_ops():
    ops = held_ops()
    ops[("reset", "a", "code32")] = ops[("op", "a", "code32")]
    return ops


BENCH = {"vos": 2.6e-3, "step0": 3.0e-3}


def test_check_compares_held_and_bench_figures_with_the_long_runs():
    figures = check_figures(checked_ops(), BENCH, running_record(2.5e-3), running_record(5.3e-3, stop=50e-9))
    assert figures["held_mv"] == pytest.approx(2.0)
    assert figures["running_mv"] == pytest.approx(2.5, abs=1e-3)
    assert figures["bench_mv"] == pytest.approx(2.6)
    assert figures["held_error_mv"] == pytest.approx(-0.5, abs=1e-3)
    assert figures["bench_error_mv"] == pytest.approx(0.1, abs=1e-3)
    assert figures["step0_running_mv"] == pytest.approx(2.8, abs=1e-3)
    assert figures["step0_error_mv"] == pytest.approx(0.2, abs=1e-3)


def test_check_fails_when_the_reset_moves_the_sample():
    ops = checked_ops()
    ops[("reset", "a", "code32")] += 1e-6
    with pytest.raises(MeasurementError):
        check_figures(ops, BENCH, running_record(2.5e-3), running_record(5.3e-3, stop=50e-9))


def test_check_fails_without_the_reset_point():
    with pytest.raises(MeasurementError):
        check_figures(held_ops(), BENCH, running_record(2.5e-3), running_record(5.3e-3, stop=50e-9))


@pytest.mark.parametrize("long_stop, step_stop", [(90e-9, 50e-9), (100e-9, 40e-9)])
def test_check_fails_on_a_record_that_ends_early(long_stop, step_stop):
    with pytest.raises(MeasurementError):
        check_figures(checked_ops(), BENCH, running_record(2.5e-3, stop=long_stop),
                      running_record(5.3e-3, stop=step_stop))


def test_the_command_fails_outside_signoff(monkeypatch):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD"):
        monkeypatch.delenv(name, raising=False)
    assert main(["model_cal"]) == 1
    assert main(["model_cal", "other"]) == 2
