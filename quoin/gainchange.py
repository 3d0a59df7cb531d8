# ----------------------------------------------------------------------------
# quoin/gainchange.py     settling after a change of gain code
# ----------------------------------------------------------------------------

"""Run by `python3 -m quoin.post gainchange` after the gainchange bench."""

from pathlib import Path

import numpy as np

from quoin.data import MeasureError, figure, read_table
from quoin.settle import band_settling

# gain1 gain0 = 00 01 10 11
CODES = {1: 0, 2: 1, 4: 2, 8: 3}
CHANGES = tuple((old, new) for old in CODES for new in CODES if old != new)
COLUMNS = ["vd", "pin0", "pin1"]

# fixed band in volts, and the end of the record flat within a fifth of it
BAND = 0.5e-3
FLAT = 0.2
TAIL = 0.2

# the output must move by the ratio of the gains, within this share
RATIO_TOLERANCE = 0.02


def change_name(old, new):
    return f"{old}to{new}"


def pin_edge(time, pin, rising):
    """50% point of a logic pin's one edge, interpolated.

    Raises when the pin does not hold exactly one edge in the given
    direction between its two levels.
    """
    low, high = float(np.min(pin)), float(np.max(pin))
    if high - low < 0.5:
        raise MeasureError("gainchange: the code pin did not switch")
    first, last = (low, high) if rising else (high, low)
    swing = high - low
    if abs(pin[0] - first) > 0.1 * swing or abs(pin[-1] - last) > 0.1 * swing:
        raise MeasureError("gainchange: the code pin moved the other way")
    middle = (low + high) / 2
    crossed = np.nonzero(np.diff(pin > middle))[0]
    if crossed.size != 1:
        raise MeasureError("gainchange: the code pin does not hold exactly one edge")
    index = crossed[0]
    t0, t1 = time[index], time[index + 1]
    v0, v1 = pin[index], pin[index + 1]
    return float(t0 + (middle - v0) * (t1 - t0) / (v1 - v0))


def code_edge(time, pins, old, new):
    """Instant of the code change from gain old to gain new: the 50% point
    of the first pin edge. A pin that keeps its bit must hold its level."""
    high = max(float(np.max(pin)) for pin in pins)
    edges = []
    for bit, pin in enumerate(pins):
        before = (CODES[old] >> bit) & 1
        after = (CODES[new] >> bit) & 1
        if before != after:
            edges.append(pin_edge(time, pin, rising=after == 1))
        elif np.max(np.abs(pin - before * high)) > 0.1 * high:
            raise MeasureError(f"gainchange: gain{bit} left its level")
    if not edges:
        raise MeasureError("gainchange: no code pin changes")
    return min(edges)


def change_settling(path, old, new):
    """Settling time of one change and the output before and after it."""
    time, vectors = read_table(path, COLUMNS)
    start = code_edge(time, [vectors["pin0"], vectors["pin1"]], old, new)
    output = vectors["vd"]
    try:
        settled = band_settling(time, output, start, BAND, FLAT, TAIL)
    except MeasureError as error:
        raise MeasureError(f"gainchange {Path(path).name}: {error}") from error
    before, after = float(output[0]), float(output[-1])
    if before == 0 or abs(after / before - new / old) > RATIO_TOLERANCE * new / old:
        raise MeasureError(f"gainchange {Path(path).name}: output not at the new gain")
    return settled


def measure(run_dir):
    """Time of every change, by name, repeated under gc_ns so that a row
    on it holds every change, and the worst."""
    times = {}
    for old, new in CHANGES:
        name = change_name(old, new)
        times[name] = change_settling(Path(run_dir) / f"gc_{name}.dat", old, new)
    lines = [figure(f"gc_{name}_ns", value * 1e9) for name, value in times.items()]
    lines += [figure("gc_ns", value * 1e9) for value in times.values()]
    lines.append(figure("gc_worst_ns", max(times.values()) * 1e9))
    return lines
