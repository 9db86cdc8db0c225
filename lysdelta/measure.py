"""Figures taken from bench waveforms."""

import math

import numpy as np


class MeasureError(ValueError):
    """A figure that cannot be taken from the waveform given."""


def _check(time, value):
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.ndim != 1 or time.shape != value.shape or time.size < 2:
        raise MeasureError("time and value must be equal one-dimensional arrays of two or more points")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))):
        raise MeasureError("waveform holds a value that is not finite")
    if np.any(np.diff(time) < 0):
        raise MeasureError("time runs backwards")
    return time, value


def crossings(time, value, level, direction):
    """Times at which value crosses level, rising (+1) or falling (-1), by linear interpolation."""
    time, value = _check(time, value)
    if direction not in (1, -1):
        raise MeasureError("direction must be +1 or -1")
    above = value > level
    if direction == 1:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    t0, t1 = time[index], time[index + 1]
    v0, v1 = value[index], value[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def first_crossing(time, value, level, direction, after=-math.inf):
    """The first crossing after a time, or an error if there is none."""
    found = crossings(time, value, level, direction)
    found = found[found > after]
    if found.size == 0:
        edge = "rising" if direction == 1 else "falling"
        raise MeasureError(f"no {edge} crossing of {level} after {after}")
    return float(found[0])


def sample(time, value, at):
    """Values at the given times, by linear interpolation, all inside the waveform."""
    time, value = _check(time, value)
    at = np.atleast_1d(np.asarray(at, dtype=float))
    if at.size and (at.min() < time[0] or at.max() > time[-1]):
        raise MeasureError("a sample time lies outside the waveform")
    return np.interp(at, time, value)


def density_error_pct(bits, ideal):
    """Distance of the mean of a 0/1 bitstream from the ideal density, in % of full scale."""
    bits = np.asarray(bits)
    if bits.size == 0:
        raise MeasureError("empty bitstream")
    if not np.all((bits == 0) | (bits == 1)):
        raise MeasureError("bitstream holds a value other than 0 and 1")
    if not 0 <= ideal <= 1:
        raise MeasureError("ideal density must lie between 0 and 1")
    return abs(float(bits.mean()) - ideal) * 100.0


def mean_power_uw(time, current, supply, start, stop):
    """Mean power in uW drawn from a supply over [start, stop], current positive into the circuit."""
    time, current = _check(time, current)
    if not stop > start:
        raise MeasureError("window ends before it starts")
    if start < time[0] or stop > time[-1]:
        raise MeasureError("window lies outside the waveform")
    grid = np.union1d(time[(time > start) & (time < stop)], [start, stop])
    level = np.interp(grid, time, current)
    charge = float(np.sum(0.5 * (level[1:] + level[:-1]) * np.diff(grid)))
    return charge / (stop - start) * supply * 1e6


def settle_time(times, samples, final, tolerance):
    """Time of the first sample after which every sample lies within tolerance of final."""
    times = np.asarray(times, dtype=float)
    samples = np.asarray(samples, dtype=float)
    if times.size == 0 or times.shape != samples.shape:
        raise MeasureError("samples and times must be equal and non-empty")
    if not tolerance > 0:
        raise MeasureError("tolerance must be positive")
    outside = np.nonzero(np.abs(samples - final) > tolerance)[0]
    if outside.size == 0:
        return float(times[0])
    if outside[-1] == samples.size - 1:
        raise MeasureError("the last sample is still outside the tolerance")
    return float(times[outside[-1] + 1])


def gain_db(delta_out, delta_in):
    """Small-signal gain magnitude in dB from an output change and an input change."""
    if delta_in == 0 or delta_out == 0:
        raise MeasureError("a zero change gives no gain")
    return 20.0 * math.log10(abs(delta_out / delta_in))


def overshoot_pct(time, value, start, initial, final, stop=math.inf):
    """Largest excursion beyond the final value from start to stop, in % of the step."""
    time, value = _check(time, value)
    step = final - initial
    if step == 0:
        raise MeasureError("zero step")
    after = value[(time >= start) & (time <= stop)]
    if after.size == 0:
        raise MeasureError("no points after the step")
    beyond = (after - final) / step
    return max(0.0, float(beyond.max())) * 100.0


def line_value(time, value, first, second, at):
    """Value at a time on the straight line through the waveform at two other times."""
    if first == second:
        raise MeasureError("a line needs two different times")
    ends = sample(time, value, [first, second])
    return float(ends[0] + (ends[1] - ends[0]) * (at - first) / (second - first))


def plane_fit(value, first, second):
    """Slopes of value against two regressors, by least squares about the means."""
    value, first, second = (np.asarray(array, dtype=float) for array in (value, first, second))
    if value.ndim != 1 or value.shape != first.shape or value.shape != second.shape or value.size < 3:
        raise MeasureError("a plane fit needs three or more equal sets of points")
    if not (np.all(np.isfinite(value)) and np.all(np.isfinite(first)) and np.all(np.isfinite(second))):
        raise MeasureError("a fit point is not finite")
    value, first, second = value - value.mean(), first - first.mean(), second - second.mean()
    s11 = np.mean(first * first)
    s12 = np.mean(first * second)
    s22 = np.mean(second * second)
    s1v = np.mean(first * value)
    s2v = np.mean(second * value)
    determinant = s11 * s22 - s12 * s12
    if not determinant > 1e-12 * s11 * s22:
        raise MeasureError("the two regressors move together, so their slopes cannot be told apart")
    return (float((s1v * s22 - s12 * s2v) / determinant),
            float((s11 * s2v - s12 * s1v) / determinant))


def settling_error_mv(time, value, at, settled):
    """Distance in mV of the value at a time from its settled value."""
    return abs(float(sample(time, value, at)[0]) - settled) * 1e3


def worst(values, sense):
    """The worst of several figures: the largest for 'max' rows, the smallest for 'min' rows."""
    values = [float(value) for value in values]
    if not values:
        raise MeasureError("no figures to choose from")
    if sense == "max":
        return max(values)
    if sense == "min":
        return min(values)
    raise MeasureError("sense must be 'max' or 'min'")
