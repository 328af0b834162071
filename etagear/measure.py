# ----------------------------------------------------------------------------
# measure.py   converter figures from simulated waveforms
# ----------------------------------------------------------------------------
"""Efficiency, regulation, ripple, start-up and quiescent figures.

Every function takes plain arrays (time in seconds, SI units) and raises
MeasureError when its input cannot give a trustworthy figure, so a bench
never prints a number made from a short, empty or garbled record.
"""

import math

import numpy as np


class MeasureError(ValueError):
    pass


# ----------------------------------------------------------------------------
# Input checks
# ----------------------------------------------------------------------------

def _series(time, *signals):
    time = np.asarray(time, dtype=float)
    if time.ndim != 1 or time.size < 2:
        raise MeasureError("record has fewer than two time points")
    if not np.all(np.isfinite(time)) or np.any(np.diff(time) < 0):
        raise MeasureError("time is not finite and non-decreasing")
    arrays = []
    for signal in signals:
        signal = np.asarray(signal, dtype=float)
        if signal.shape != time.shape:
            raise MeasureError("signal and time differ in length")
        if not np.all(np.isfinite(signal)):
            raise MeasureError("signal holds a non-finite value")
        arrays.append(signal)
    return time, arrays


def _window(time, start, stop):
    if not stop > start:
        raise MeasureError(f"empty window {start:g} to {stop:g}")
    if start < time[0] or stop > time[-1]:
        raise MeasureError(f"window {start:g} to {stop:g} lies outside the record")
    return start, stop


def integral(time, signal, start, stop):
    """Trapezoidal integral of signal from start to stop, with interpolated ends."""
    time, (signal,) = _series(time, signal)
    start, stop = _window(time, start, stop)
    inside = (time > start) & (time < stop)
    points = np.concatenate(([start], time[inside], [stop]))
    values = np.interp(points, time, signal)
    return float(np.sum((values[1:] + values[:-1]) * np.diff(points)) / 2)


def average(time, signal, start, stop):
    return integral(time, signal, start, stop) / (stop - start)


def slope(time, signal, start, stop):
    """Least-squares slope of signal over [start, stop]."""
    time, (signal,) = _series(time, signal)
    start, stop = _window(time, start, stop)
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 3:
        raise MeasureError("slope window holds fewer than three points")
    return float(np.polyfit(time[inside] - start, signal[inside], 1)[0])


def crossings(time, signal, level, rising=True):
    """Interpolated times at which signal crosses level in one direction."""
    time, (signal,) = _series(time, signal)
    above = signal > level
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    t0, t1 = time[index], time[index + 1]
    v0, v1 = signal[index], signal[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


# ----------------------------------------------------------------------------
# Efficiency window
# ----------------------------------------------------------------------------

def pulse_window(time, phase_gate, level, start, span):
    """Window of about span seconds from the first phase pulse after start.

    Both ends sit on the rising edge of a pulse of the same phase, so the
    window holds whole pulse periods of that phase.
    """
    edges = crossings(time, phase_gate, level, rising=True)
    edges = edges[edges >= start]
    if edges.size < 2:
        raise MeasureError("fewer than two pulses of the phase after the window start")
    first = edges[0]
    later = edges[1:]
    last = later[np.argmin(np.abs(later - (first + span)))]
    if abs((last - first) - span) > 0.25 * span:
        raise MeasureError("no pulse of the phase near the window end")
    return float(first), float(last)


def efficiency(time, inputs, vout, iload, capacitance, start, stop):
    """Efficiency in percent over [start, stop].

    inputs is a list of (voltage, current) pairs drawn from the supplies
    (current flowing into the converter). The change of energy stored on the
    output capacitance between the window ends is added to the output.
    """
    time, (vout, iload) = _series(time, vout, iload)
    energy_in = 0.0
    for voltage, current in inputs:
        _, (voltage, current) = _series(time, voltage, current)
        energy_in += integral(time, voltage * current, start, stop)
    if energy_in <= 0:
        raise MeasureError("no energy drawn from the supplies")
    energy_out = integral(time, vout * iload, start, stop)
    v_start, v_stop = np.interp([start, stop], time, vout)
    stored = 0.5 * capacitance * (v_stop ** 2 - v_start ** 2)
    return 100.0 * (energy_out + stored) / energy_in


# ----------------------------------------------------------------------------
# Regulation, ripple and load step
# ----------------------------------------------------------------------------

def ripple(time, vout, start, stop):
    time, (vout,) = _series(time, vout)
    start, stop = _window(time, start, stop)
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 2:
        raise MeasureError("ripple window holds fewer than two points")
    return float(vout[inside].max() - vout[inside].min())


def undershoot(time, vout, step, level, after):
    """Drop of vout below level (the pre-step average) within after seconds of the step."""
    time, (vout,) = _series(time, vout)
    if not math.isfinite(level):
        raise MeasureError("pre-step level is not finite")
    _window(time, step, step + after)
    inside = (time >= step) & (time <= step + after)
    return float(level - vout[inside].min())


# ----------------------------------------------------------------------------
# Start-up
# ----------------------------------------------------------------------------

def running_average(time, signal, span):
    """Average over the span seconds ending at each time point (from span on)."""
    time, (signal,) = _series(time, signal)
    if time[-1] - time[0] <= span:
        raise MeasureError("record is shorter than the averaging span")
    area = np.concatenate(([0.0], np.cumsum((signal[1:] + signal[:-1]) * np.diff(time) / 2)))
    keep = time >= time[0] + span
    ends = time[keep]
    area_end = area[keep]
    area_start = np.interp(ends - span, time, area)
    return ends, (area_end - area_start) / span


def settling_time(time, signal, final, tolerance, start, span):
    """Time from start after which the running average stays within tolerance of final."""
    ends, averaged = running_average(time, signal, span)
    if final == 0 or not math.isfinite(final):
        raise MeasureError("final value is zero or not finite")
    outside = np.abs(averaged - final) > tolerance * abs(final)
    if outside[-1]:
        raise MeasureError("running average is still outside the band at the end of the record")
    if not outside.any():
        return max(0.0, float(ends[0] - start))
    last = np.nonzero(outside)[0][-1]
    return float(ends[last + 1] - start)


# ----------------------------------------------------------------------------
# Quiescent current
# ----------------------------------------------------------------------------

def quiescent_current(steady_currents, leakage, charge_out, charge_in):
    """Zero-load supply current: steady currents plus the pulses that replace the leakage.

    leakage is the current that drains the output with no pulse, charge_out the
    charge one pulse delivers to the output and charge_in the charge that pulse
    draws from the supplies.
    """
    values = list(steady_currents) + [leakage, charge_out, charge_in]
    if not values or not all(math.isfinite(value) for value in values):
        raise MeasureError("a quiescent term is missing or not finite")
    if charge_out <= 0 or charge_in <= 0:
        raise MeasureError("the pulse moved no charge")
    if leakage < 0:
        raise MeasureError("the output rises with no pulse")
    rate = leakage / charge_out
    return float(sum(steady_currents) + rate * charge_in)
