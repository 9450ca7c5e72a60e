"""Coherent tone amplitude, supply power and file reading for the transient benches."""

import math
import os
import pathlib

import numpy as np


class MeasurementError(ValueError):
    """An input the measurement cannot use."""


def environment():
    """What signoff gives a command bench: its run folder, header, netlist and supply."""
    try:
        return {
            "folder": pathlib.Path(os.environ["SIGNOFF_DIR"]),
            "header": os.environ["SIGNOFF_HEADER"],
            "netlist": os.environ["SIGNOFF_NETLIST"],
            "vdd": float(os.environ["SIGNOFF_VDD"]),
        }
    except (KeyError, ValueError) as error:
        raise MeasurementError(f"signoff environment incomplete: {error}") from error


# READING

def read_columns(path, names):
    """Read an ngspice wrdata file into a dict of arrays.

    wrdata writes a time column before every vector, so a file of n vectors has 2n columns.
    """
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise MeasurementError(f"{path}: {error}") from error
    if data.shape[0] < 2 or data.shape[1] != 2 * len(names):
        raise MeasurementError(f"{path}: expected {2 * len(names)} columns of samples, found {data.shape}")
    if not np.all(np.isfinite(data)):
        raise MeasurementError(f"{path}: a sample is not a number")
    time = data[:, 0]
    for column in range(2, data.shape[1], 2):
        if not np.array_equal(data[:, column], time):
            raise MeasurementError(f"{path}: the vectors do not share one time axis")
    # ngspice repeats a time point at some breakpoints; time must never run backwards
    if np.any(np.diff(time) < 0) or time[-1] <= time[0]:
        raise MeasurementError(f"{path}: time runs backwards")
    columns = {"time": time}
    for index, name in enumerate(names):
        columns[name] = data[:, 2 * index + 1]
    return columns


# WINDOW

def window(time, start, stop):
    """Indices of the samples from start to stop; the window must lie inside the record."""
    if stop <= start:
        raise MeasurementError("the window is empty")
    if start < time[0] - 1e-15 or stop > time[-1] + 1e-15:
        raise MeasurementError(f"window {start:g} to {stop:g} s lies outside the record {time[0]:g} to {time[-1]:g} s")
    keep = (time >= start - 1e-15) & (time <= stop + 1e-15)
    if np.count_nonzero(keep) < 16:
        raise MeasurementError("too few samples in the window")
    return keep


def check_coherent(frequency, start, stop, tolerance=1e-3):
    """The window must hold an integer number of periods of the tone."""
    periods = frequency * (stop - start)
    if periods < 0.999 or abs(periods - round(periods)) > tolerance:
        raise MeasurementError(f"{periods:.4f} periods of {frequency:g} Hz in the window: not coherent")


# TONE

def tone_amplitude(time, signal, frequency, start, stop):
    """Peak amplitude of one tone, by a DFT over a window of whole periods.

    Samples may be unevenly spaced: the integral is taken by the trapezoid rule.
    """
    check_coherent(frequency, start, stop)
    keep = window(time, start, stop)
    t = time[keep]
    x = signal[keep]
    phasor = np.exp(-2j * math.pi * frequency * t)
    integral = np.trapezoid(x * phasor, t)
    return float(2.0 * abs(integral) / (t[-1] - t[0]))


def gain_db(output_amplitude, input_amplitude):
    if input_amplitude <= 0 or output_amplitude <= 0:
        raise MeasurementError("a tone amplitude is zero: no gain can be taken")
    return 20.0 * math.log10(output_amplitude / input_amplitude)


# POWER

def supply_power_mw(time, voltage, current, start, stop):
    """Mean power delivered by a supply source, in mW.

    ngspice gives a source's current into its + node, so a source that supplies power has a
    negative current: the power delivered is -mean(v * i).
    """
    keep = window(time, start, stop)
    t = time[keep]
    power = -voltage[keep] * current[keep]
    return float(np.trapezoid(power, t) / (t[-1] - t[0]) * 1e3)


def mean_value(time, signal, start, stop):
    keep = window(time, start, stop)
    t = time[keep]
    return float(np.trapezoid(signal[keep], t) / (t[-1] - t[0]))


def print_figures(figures):
    """Each figure as 'name = value' for signoff: floats to four places, counts as they are."""
    for name, value in figures.items():
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")
