"""Nonlinearity of a multiplier: peak deviation from the best-fit bilinear surface.

The transfer Iout(x, y) is fitted by least squares with a + b*x + c*y + d*x*y, where x and y are the
two input currents. The figure is the peak absolute residual over the sweep, as a share of full scale,
where full scale is the smaller of the nominal 500 nA and the fitted surface's value d * xfs * yfs
(so a compressed die is not flattered by a small fitted gain).
"""
from __future__ import annotations

import numpy as np

from . import MeasurementError

NOMINAL_FS = 500e-9


def fit(x: np.ndarray, y: np.ndarray, z: np.ndarray) -> np.ndarray:
    """Least-squares coefficients (a, b, c, d) of z = a + b*x + c*y + d*x*y."""
    x, y, z = (np.asarray(v, dtype=float).ravel() for v in (x, y, z))
    if not (len(x) == len(y) == len(z)):
        raise MeasurementError("x, y and z differ in length")
    if len(np.unique(x)) < 3 or len(np.unique(y)) < 3:
        raise MeasurementError("the sweep needs at least three values of each input")
    # scale the inputs to order one: in amperes the x*y column is 1e-12 of the others, and lstsq's cut-off
    # drops it on a large grid
    sx, sy = float(np.max(np.abs(x))), float(np.max(np.abs(y)))
    u, v = x / sx, y / sy
    basis = np.column_stack([np.ones_like(u), u, v, u * v])
    coef, *_ = np.linalg.lstsq(basis, z, rcond=None)
    return coef / np.array([1.0, sx, sy, sx * sy])


def deviation_pct(x, y, z, xfs: float, yfs: float, nominal_fs: float = NOMINAL_FS) -> tuple[float, float, np.ndarray]:
    """Return (peak residual in % of full scale, the full scale used, coefficients)."""
    if xfs <= 0 or yfs <= 0:
        raise MeasurementError("full-scale inputs must be positive")
    coef = fit(x, y, z)
    x, y, z = (np.asarray(v, dtype=float).ravel() for v in (x, y, z))
    resid = z - (coef[0] + coef[1] * x + coef[2] * y + coef[3] * x * y)
    fitted_fs = abs(coef[3]) * xfs * yfs
    if fitted_fs == 0:
        raise MeasurementError("the fitted product term is zero: no multiplication")
    fs = min(nominal_fs, fitted_fs)
    return float(np.max(np.abs(resid)) / fs * 100), fs, coef
