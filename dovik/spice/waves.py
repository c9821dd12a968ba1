"""Crossings, delays, slews and charges on sampled waveforms."""

import numpy as np


class WaveError(ValueError):
    pass


def crossings(time, volts, level, edge):
    """Times at which volts crosses level going up (edge 'rise') or down ('fall'), by linear interpolation."""
    time, volts = np.asarray(time, float), np.asarray(volts, float)
    if time.shape != volts.shape or time.size < 2:
        raise WaveError("a waveform needs at least two samples, with one time for each")
    if np.any(np.diff(time) < 0):
        raise WaveError("time runs backwards")
    if edge not in ("rise", "fall"):
        raise WaveError(f"edge {edge!r} is neither rise nor fall")
    above = volts >= level if edge == "rise" else volts <= level
    found = np.nonzero(~above[:-1] & above[1:])[0]
    result = []
    for index in found:
        v0, v1 = volts[index], volts[index + 1]
        t0, t1 = time[index], time[index + 1]
        result.append(t0 + (level - v0) * (t1 - t0) / (v1 - v0))
    return result


def last_crossing(time, volts, level, edge, what):
    found = crossings(time, volts, level, edge)
    if not found:
        raise WaveError(f"{what} never crosses {level:.4g} V on its {edge}")
    return found[-1]


def transition(time, volts_in, volts_out, vdd, input_edge, output_edge, lower=0.2, upper=0.8, middle=0.5):
    """Delay (input middle to output middle) and output slew (lower to upper), by the last crossings."""
    start = last_crossing(time, volts_in, middle * vdd, input_edge, "the input")
    end = last_crossing(time, volts_out, middle * vdd, output_edge, "the output")
    low = last_crossing(time, volts_out, lower * vdd, output_edge, "the output")
    high = last_crossing(time, volts_out, upper * vdd, output_edge, "the output")
    return end - start, abs(high - low)


def settled(volts_out, vdd, output_edge, share=0.01):
    """Whether the output ends within share of the rail it moves to."""
    final = volts_out[-1]
    return final >= (1 - share) * vdd if output_edge == "rise" else final <= share * vdd


def charge(time, current, start=None, stop=None):
    """Integral of current over [start, stop], trapezoidal on the samples, with the ends interpolated."""
    time, current = np.asarray(time, float), np.asarray(current, float)
    if time.shape != current.shape or time.size < 2:
        raise WaveError("a current needs at least two samples, with one time for each")
    start = time[0] if start is None else start
    stop = time[-1] if stop is None else stop
    if not time[0] <= start <= stop <= time[-1]:
        raise WaveError(f"window {start:.4g} to {stop:.4g} s lies outside the run, {time[0]:.4g} to {time[-1]:.4g} s")
    inside = (time > start) & (time < stop)
    points = np.concatenate([[start], time[inside], [stop]])
    values = np.interp(points, time, current)
    return float(np.trapezoid(values, points))
