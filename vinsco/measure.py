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


def read_raw(path, scale="time"):
    """{name: array} of a binary ngspice raw file of real vectors, its scale (time or frequency) included."""
    path = Path(path)
    if not path.exists():
        raise MeasurementError(f"no file {path}")
    data = path.read_bytes()
    marker = data.find(b"Binary:\n")
    if marker < 0:
        raise MeasurementError(f"{path} is not a binary raw file")
    header = data[:marker].decode("ascii", "replace").splitlines()
    fields = {line.split(":", 1)[0].strip(): line.split(":", 1)[1].strip() for line in header if ":" in line}
    try:
        count = int(fields["No. Variables"])
        points = int(fields["No. Points"])
    except (KeyError, ValueError):
        raise MeasurementError(f"{path} has no variable or point count") from None
    if fields.get("Flags", "").split() != ["real"]:
        raise MeasurementError(f"{path} does not hold real vectors")
    start = header.index("Variables:") + 1 if "Variables:" in header else None
    names = [line.split()[1].lower() for line in header[start:start + count]] if start else []
    if len(names) != count or not names or names[0] != scale:
        raise MeasurementError(f"{path} lists {len(names)} of {count} variables, {scale} first")
    body = data[marker + len(b"Binary:\n"):]
    if len(body) != 8 * count * points or points < 2:
        raise MeasurementError(f"{path} holds {len(body)} bytes, not {points} points of {count} variables")
    table = np.frombuffer(body, "<f8").reshape(points, count)
    if not np.all(np.isfinite(table)):
        raise MeasurementError(f"{path} holds a value that is not finite")
    return {name: table[:, index].copy() for index, name in enumerate(names)}


def pair_edges(effects, causes, earliest, latest, until=None):
    """(cause, effect) time pairs of edges matched one to one, and the edges that found no partner.

    Each effect must follow exactly one cause by earliest to latest seconds, and each cause must be
    followed by exactly one effect. Causes later than until - latest are left out, because the run may
    have ended before their effect was due.
    """
    effects, causes = np.sort(np.asarray(effects, float)), np.sort(np.asarray(causes, float))
    if earliest > latest:
        raise MeasurementError("the earliest lag is later than the latest")
    if until is not None:
        causes = causes[causes <= until - latest]
        effects = effects[effects <= until]
    pairs, unpaired = [], []
    for time in effects:
        partners = causes[(causes >= time - latest) & (causes <= time - earliest)]
        if partners.size == 1:
            pairs.append((float(partners[0]), float(time)))
        else:
            unpaired.append(("effect", float(time), int(partners.size)))
    for time in causes:
        partners = effects[(effects >= time + earliest) & (effects <= time + latest)]
        if partners.size != 1:
            unpaired.append(("cause", float(time), int(partners.size)))
    return pairs, unpaired


def levels_at(time, waves, when, level):
    """Bits of each wave (first wave first) at the instants when, by comparison with level."""
    time = np.asarray(time, float)
    bits = []
    for wave in waves:
        wave = np.asarray(wave, float)
        if wave.shape != time.shape:
            raise MeasurementError("a wave and its time axis differ in length")
        bits.append(np.interp(when, time, wave) > level)
    return np.asarray(bits, int).T
