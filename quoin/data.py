# ----------------------------------------------------------------------------
# quoin/data.py     readers for ngspice wrdata tables
# ----------------------------------------------------------------------------

import math
from pathlib import Path

import numpy as np


class MeasureError(ValueError):
    """A measurement that cannot be made from its input."""


def read_table(path, columns):
    """Read an ngspice wrdata file with `columns` named vectors.

    wrdata writes an x column before every vector, so a file of n vectors
    has 2 n columns (3 n for complex data, with the real and imaginary parts
    after each x). Returns the x vector and a dict of the named vectors.
    """
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: missing")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip():
            continue
        try:
            rows.append([float(field) for field in line.split()])
        except ValueError as error:
            raise MeasureError(f"{path}:{number}: unparsed line: {line!r}") from error
    if not rows:
        raise MeasureError(f"{path}: empty")
    width = len(rows[0])
    if any(len(row) != width for row in rows):
        raise MeasureError(f"{path}: ragged table")
    table = np.array(rows)
    if not np.all(np.isfinite(table)):
        raise MeasureError(f"{path}: non-finite value")

    if width == 2 * len(columns):
        step, is_complex = 2, False
    elif width == 3 * len(columns):
        step, is_complex = 3, True
    else:
        raise MeasureError(f"{path}: {width} columns for {len(columns)} vectors")
    x = table[:, 0]
    vectors = {}
    for index, name in enumerate(columns):
        base = index * step
        if not np.array_equal(table[:, base], x):
            raise MeasureError(f"{path}: x columns disagree")
        if is_complex:
            vectors[name] = table[:, base + 1] + 1j * table[:, base + 2]
        else:
            vectors[name] = table[:, base + 1]
    return x, vectors


def figure(name, value):
    """Format one figure as the benches print them."""
    if value is None or not math.isfinite(value):
        raise MeasureError(f"{name}: no value")
    return f"{name} = {value:.6g}"
