# ============================================================================
# tables.py  reader for ngspice wrdata tables
# ============================================================================
import math
import re
from pathlib import Path

import numpy as np


class MeasureError(Exception):
    """An input that cannot give a figure."""


SPICE_NUMBER = re.compile(r"^([-+]?[\d.]+(?:e[-+]?\d+)?)\s*([a-z]*)$", re.IGNORECASE)
SPICE_PREFIXES = (("meg", 1e6), ("f", 1e-15), ("p", 1e-12), ("n", 1e-9), ("u", 1e-6),
                  ("m", 1e-3), ("k", 1e3), ("g", 1e9))


def spice_number(text):
    """A SPICE number such as 2.5f, 1.6n, 2meg or 1e-15."""
    match = SPICE_NUMBER.match(str(text).strip())
    if not match:
        raise MeasureError(f"not a number: {text!r}")
    mantissa, suffix = match.groups()
    try:
        value = float(mantissa)
    except ValueError:
        raise MeasureError(f"not a number: {text!r}") from None
    suffix = suffix.lower()
    for prefix, scale in SPICE_PREFIXES:
        if suffix.startswith(prefix):
            return value * scale
    return value


def read_table(path, columns):
    """Rows of a wrdata file as a float array with the given column count."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: missing")

    rows = []
    with path.open() as handle:
        for number, line in enumerate(handle, start=1):
            fields = line.split()
            if not fields:
                continue
            if len(fields) != columns:
                raise MeasureError(f"{path}:{number}: {len(fields)} fields, expected {columns}")
            try:
                values = [float(field) for field in fields]
            except ValueError:
                raise MeasureError(f"{path}:{number}: not a number") from None
            if not all(math.isfinite(value) for value in values):
                raise MeasureError(f"{path}:{number}: not finite")
            rows.append(values)

    if not rows:
        raise MeasureError(f"{path}: empty")
    return np.array(rows)


def read_vectors(path, count, complex_values=False):
    """Scale and vectors from a wrdata file of count vectors on one scale.

    wrdata repeats the scale before every vector, and writes a complex
    vector as its real and imaginary parts.
    """
    width = 3 if complex_values else 2
    table = read_table(path, count * width)
    scale = table[:, 0]
    for index in range(1, count):
        if not np.allclose(table[:, index * width], scale, rtol=1e-9, atol=0.0):
            raise MeasureError(f"{path}: vectors on different scales")

    if complex_values:
        vectors = [table[:, index * 3 + 1] + 1j * table[:, index * 3 + 2] for index in range(count)]
    else:
        vectors = [table[:, index * 2 + 1] for index in range(count)]
    if np.any(np.diff(scale) <= 0):
        raise MeasureError(f"{path}: scale not increasing")
    return scale, vectors


GAIN_RANGES = {0: "low", 1: "high"}


def read_range(folder):
    """Gain range of a run, from the gsel level its deck wrote to range.txt."""
    table = read_table(Path(folder) / "range.txt", 2)
    if table.shape[0] != 1:
        raise MeasureError(f"{folder}/range.txt: {table.shape[0]} rows, expected 1")
    level = table[0, 1]
    for value, name in GAIN_RANGES.items():
        if level == value:
            return name
    raise MeasureError(f"{folder}/range.txt: gsel {level:g} is neither 0 nor 1")
