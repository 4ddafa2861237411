"""Reader for ngspice `wrdata` text files.

`wrdata FILE a b c` writes one row a point: for each vector its scale value and its value
("x a x b x c"). Complex vectors are written as real and imaginary parts, each with its scale.
The reader checks that every row has the same number of numeric columns and that the scale columns
agree, and returns the scale and the named vectors.
"""
from __future__ import annotations

import math
from pathlib import Path

import numpy as np

from . import MeasurementError


def read(path: str | Path, names: list[str], complex_values: bool = False) -> tuple[np.ndarray, dict[str, np.ndarray]]:
    """Read FILE written as `wrdata FILE name1 name2 ...`; return (scale, {name: values})."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: no such file (did the simulation run?)")
    per = 3 if complex_values else 2
    want = per * len(names)
    rows = []
    for lineno, line in enumerate(path.read_text().splitlines(), 1):
        text = line.strip()
        if not text:
            continue
        parts = text.split()
        try:
            values = [float(p) for p in parts]
        except ValueError:
            raise MeasurementError(f"{path}:{lineno}: not a row of numbers: {text[:60]!r}") from None
        if len(values) != want:
            raise MeasurementError(f"{path}:{lineno}: {len(values)} columns, expected {want} for {names}")
        if any(not math.isfinite(v) for v in values):
            raise MeasurementError(f"{path}:{lineno}: a value is not finite")
        rows.append(values)
    if not rows:
        raise MeasurementError(f"{path}: no data rows")
    data = np.array(rows)
    scale = data[:, 0]
    for k in range(1, len(names)):
        if not np.allclose(data[:, per * k], scale, rtol=1e-9, atol=1e-30):
            raise MeasurementError(f"{path}: scale column of {names[k]} differs from the first")
    out = {}
    for k, name in enumerate(names):
        if complex_values:
            out[name] = data[:, per * k + 1] + 1j * data[:, per * k + 2]
        else:
            out[name] = data[:, per * k + 1]
    return scale, out


def emit(name: str, value: float) -> None:
    """Print one figure for the sign-off; a value that is not finite is an error, not a figure."""
    if not math.isfinite(value):
        raise MeasurementError(f"{name}: value is not finite")
    print(f"{name} = {value:.6g}")
