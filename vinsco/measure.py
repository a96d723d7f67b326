"""Measurements on simulated waveforms and codes."""

from pathlib import Path

import numpy as np


class MeasurementError(ValueError):
    """A waveform or table that can't give the figure asked for."""


def read_table(path, columns):
    """Columns of an ngspice wrdata file (time and value pairs), as arrays: [time, v1, v2, ...]."""
    path = Path(path)
    if not path.exists():
        raise MeasurementError(f"no file {path}")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise MeasurementError(f"{path} is not a numeric table: {error}") from None
    if data.shape[1] != 2 * columns or data.shape[0] < 2:
        raise MeasurementError(f"{path} has {data.shape[1]} columns and {data.shape[0]} rows, not {2 * columns} columns")
    if not np.all(np.isfinite(data)):
        raise MeasurementError(f"{path} holds a value that is not finite")
    return [data[:, 0]] + [data[:, 2 * index + 1] for index in range(columns)]


def crossings(time, voltage, level, edge="rise"):
    """Times at which voltage crosses level, linearly interpolated. edge is 'rise', 'fall' or 'both'."""
    time, voltage = np.asarray(time, float), np.asarray(voltage, float)
    if time.shape != voltage.shape or time.size < 2:
        raise MeasurementError("time and voltage must be equal arrays of two or more points")
    if np.any(np.diff(time) < 0):
        raise MeasurementError("time runs backwards")
    if edge not in ("rise", "fall", "both"):
        raise MeasurementError(f"edge is rise, fall or both, not {edge}")
    above = voltage >= level
    changes = np.nonzero(above[1:] != above[:-1])[0]
    if edge == "rise":
        changes = changes[above[changes + 1]]
    elif edge == "fall":
        changes = changes[~above[changes + 1]]
    before, after = voltage[changes], voltage[changes + 1]
    share = (level - before) / (after - before)
    return time[changes] + share * (time[changes + 1] - time[changes])


def worst(values, limit_min=None, limit_max=None):
    """(value, key) of the entry of values ({key: number}) with least margin to its limits."""
    if limit_min is None and limit_max is None:
        raise MeasurementError("worst needs a lower or an upper limit")
    if not values:
        raise MeasurementError("worst of nothing")

    def margin(number):
        if not np.isfinite(number):
            return -np.inf
        return min(sign * (number - bar) for sign, bar in ((1, limit_min), (-1, limit_max)) if bar is not None)

    key = min(values, key=lambda name: margin(values[name]))
    return values[key], key


def thermometer(bits, size=None, window=3):
    """Phase code (count of ones, 0..len) of a thermometer word with bubbles near its edge.

    bits runs from the lowest threshold up. A one more than window places above the edge, or a zero
    more than window places below it, is no bubble but a garbled word, and fails, as does a word that
    is not size bits long.
    """
    try:
        word = list(bits)
    except TypeError:
        raise MeasurementError(f"not a word of bits: {bits!r}") from None
    if not word or any(not isinstance(bit, (int, np.integer)) or bit not in (0, 1) for bit in word):
        raise MeasurementError(f"not a word of bits: {bits!r}")
    word = [int(bit) for bit in word]
    if size is not None and len(word) != size:
        raise MeasurementError(f"word of {len(word)} bits, not {size}")
    code = sum(word)
    if any(word[index] == 0 for index in range(0, max(code - window, 0))) or \
            any(word[index] == 1 for index in range(min(code + window, len(word)), len(word))):
        raise MeasurementError(f"{''.join(map(str, word))} is not a thermometer code")
    return code


def linearity(thresholds):
    """End-point step, DNL and INL of a converter from its ascending code thresholds.

    The step is the span from the first to the last threshold over its codes. DNL has one entry a code
    width (len - 1) and INL one a threshold, both in steps.
    """
    edges = np.asarray(thresholds, float)
    if edges.ndim != 1 or edges.size < 3:
        raise MeasurementError("linearity needs three or more thresholds")
    if not np.all(np.isfinite(edges)):
        raise MeasurementError("a threshold is not finite")
    step = (edges[-1] - edges[0]) / (edges.size - 1)
    if step <= 0:
        raise MeasurementError("thresholds do not rise from the first to the last")
    dnl = np.diff(edges) / step - 1
    inl = (edges - edges[0]) / step - np.arange(edges.size)
    return step, dnl, inl
