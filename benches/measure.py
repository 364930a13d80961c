"""Crossings and worst-of figures of bench waveforms"""

import numpy as np

# the eye and the bit comparison are the model's, which measures its own eyes
from model.eye import UI, MeasureError, check_waveform, compare_bits, eye, eye_of, fold  # noqa: F401


def worst(values, pick):
    """Worst of several figures: pick is 'min' or 'max'."""
    values = [float(value) for value in values]
    if not values or not all(np.isfinite(values)):
        raise MeasureError("no finite figure to take the worst of")
    if pick == "min":
        return min(values)
    if pick == "max":
        return max(values)
    raise MeasureError(f"unknown pick {pick}")


def rising_crossings(t, v, level):
    """Times where v rises through level, interpolated within the time step."""
    t = np.asarray(t)
    v = np.asarray(v)
    above = v > level
    index = np.nonzero(~above[:-1] & above[1:])[0]
    if index.size == 0:
        return np.array([])
    fraction = (level - v[index]) / (v[index + 1] - v[index])
    return t[index] + fraction * (t[index + 1] - t[index])


def falling_crossings(t, v, level):
    return rising_crossings(t, -np.asarray(v), -level)


def supply_span(t, v, first, last):
    """Lowest and highest value (V) of a supply waveform over [first, last).

    The waveform must cover the whole span, so that a run cut short fails
    rather than reading a quiet part of the rail.
    """
    t, v = check_waveform(t, v)
    if not (np.isfinite(first) and np.isfinite(last) and last > first):
        raise MeasureError("the span must end after it starts")
    if t[0] > first or t[-1] < last:
        raise MeasureError("the supply waveform does not cover the span")
    inside = (t >= first) & (t < last)
    if np.count_nonzero(inside) < 2:
        raise MeasureError("fewer than two supply samples in the span")
    return float(np.min(v[inside])), float(np.max(v[inside]))
