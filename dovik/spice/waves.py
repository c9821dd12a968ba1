"""Crossings, delays, slews and charges on sampled waveforms."""

import numpy as np


class WaveError(ValueError):
    pass


def crossings(time, volts, level, edge, order=1):
    """Times at which volts passes level going up (edge 'rise') or down ('fall').

    A crossing runs from a sample strictly on one side of the level to the next sample strictly on the
    other. Samples exactly on the level between them put the crossing at the first of them, and a waveform
    that touches the level and turns back has not crossed it. Order 1 interpolates linearly, which is exact
    on a source's ramp. Order 3 fits a cubic through the two samples either side, which follows a simulated
    node's curved edge when only a few steps cross it; where those four samples do not move monotonically
    with the edge it falls back to linear.
    """
    time, volts = np.asarray(time, float), np.asarray(volts, float)
    if time.shape != volts.shape or time.size < 2:
        raise WaveError("a waveform needs at least two samples, with one time for each")
    if np.any(np.diff(time) < 0):
        raise WaveError("time runs backwards")
    if not np.all(np.isfinite(volts)):
        raise WaveError("a sample is not a finite number")
    if edge not in ("rise", "fall"):
        raise WaveError(f"edge {edge!r} is neither rise nor fall")
    if order not in (1, 3):
        raise WaveError(f"interpolation order {order!r} is neither 1 nor 3")
    side = np.sign(volts - level)
    start, end = (-1, 1) if edge == "rise" else (1, -1)
    off = np.nonzero(side)[0]
    result = []
    for before, after in zip(off[:-1], off[1:]):
        if side[before] != start or side[after] != end:
            continue
        if after > before + 1:
            result.append(time[before + 1])
            continue
        v0, v1 = volts[before], volts[after]
        t0, t1 = time[before], time[after]
        found = t0 + (level - v0) * (t1 - t0) / (v1 - v0)
        if order == 3:
            found = cubic_crossing(time, volts, level, before, edge, found)
        result.append(found)
    return result


def cubic_crossing(time, volts, level, before, edge, linear):
    """The crossing between samples before and before + 1 on the cubic through the four samples around it."""
    window = slice(before - 1, before + 3)
    if before < 1 or before + 3 > len(time):
        return linear
    times, values = time[window], volts[window]
    steps = np.diff(values) if edge == "rise" else -np.diff(values)
    if np.any(steps < 0) or np.any(np.diff(times) <= 0):
        return linear
    scale = times[2] - times[1]
    local = (times - times[1]) / scale
    coefficients = np.polyfit(local, values - level, 3)
    roots = np.roots(coefficients)
    inside = [root.real for root in roots if abs(root.imag) < 1e-9 and -1e-12 <= root.real <= 1 + 1e-12]
    if len(inside) != 1:
        return linear
    return times[1] + inside[0] * scale


def last_crossing(time, volts, level, edge, what, order=1):
    found = crossings(time, volts, level, edge, order)
    if not found:
        raise WaveError(f"{what} never crosses {level:.4g} V on its {edge}")
    return found[-1]


def transition(time, volts_in, volts_out, vdd, input_edge, output_edge, lower=0.2, upper=0.8, middle=0.5):
    """Delay (input middle to output middle) and output slew (lower to upper), by the last crossings. The
    input is read linearly, as it may be an ideal ramp, and the output on cubics."""
    start = last_crossing(time, volts_in, middle * vdd, input_edge, "the input")
    end = last_crossing(time, volts_out, middle * vdd, output_edge, "the output", order=3)
    low = last_crossing(time, volts_out, lower * vdd, output_edge, "the output", order=3)
    high = last_crossing(time, volts_out, upper * vdd, output_edge, "the output", order=3)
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


def leakage_charge(starting, ending, middle, stop):
    """Charge a supply gives as leakage over a run from 0 to stop: the start state's current up to the
    output's middle crossing and the end state's DC current after it."""
    if not 0 <= middle <= stop:
        raise WaveError(f"the output's middle crossing at {middle:.4g} s lies outside the run of {stop:.4g} s")
    return starting * middle + ending * (stop - middle)
