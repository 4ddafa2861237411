"""Fit of a transient against the best-fit delayed ideal product.

The output current is modelled as g * p(t - tau) + c, where p(t) = v1(t) * v2(t) is the product of the two
input signals. For each trial delay the gain g and offset c follow by linear least squares; the delay is
the one that gives the smallest rms residual (a coarse grid, then a golden-section refinement). The
figure is the rms residual as a share of full scale (500 nA). With the inputs in volts, the fitted gain is
the multiplier's K, which must have the nominal sign and lie within 10% of the nominal 12.5 uA/V^2: a
small residual of a wrong or inverted product is no pass.
"""
from __future__ import annotations

import numpy as np

from . import MeasurementError

NOMINAL_FS = 500e-9
NOMINAL_K = 12.5e-6
K_TOLERANCE = 0.10


def _resample(t, *signals, step):
    t = np.asarray(t, dtype=float)
    if len(t) < 10:
        raise MeasurementError("too few time points")
    if np.any(np.diff(t) < 0):
        raise MeasurementError("time is not monotonic")
    grid = np.arange(t[0], t[-1], step)
    return grid, [np.interp(grid, t, np.asarray(s, dtype=float)) for s in signals]


def _residual(grid, p, i, tau, t_start):
    shifted = np.interp(grid - tau, grid, p)
    keep = grid >= t_start
    a = np.column_stack([shifted[keep], np.ones(keep.sum())])
    coef, *_ = np.linalg.lstsq(a, i[keep], rcond=None)
    r = i[keep] - a @ coef
    return float(np.sqrt(np.mean(r ** 2))), coef


def fit(t, v1, v2, iout, t_start: float, max_delay: float = 2e-6, step: float = 5e-9):
    """Return (rms residual in A, gain g in A/V^2, delay tau in s, offset c in A)."""
    if t_start + max_delay >= t[-1]:
        raise MeasurementError("record too short for the settling skip and the delay range")
    grid, (s1, s2, i) = _resample(t, v1, v2, iout, step=step)
    p = s1 * s2
    if np.ptp(p) == 0:
        raise MeasurementError("the ideal product is constant: no input signal")
    # scale the regressor to unit rms so that least squares keeps it whatever the inputs' units
    scale = float(np.sqrt(np.mean(p ** 2)))
    p = p / scale
    taus = np.arange(0.0, max_delay, 20e-9)
    errs = [_residual(grid, p, i, tau, t_start)[0] for tau in taus]
    k = int(np.argmin(errs))
    lo, hi = taus[max(k - 1, 0)], taus[min(k + 1, len(taus) - 1)]
    golden = (np.sqrt(5) - 1) / 2
    for _ in range(40):
        m1 = hi - golden * (hi - lo)
        m2 = lo + golden * (hi - lo)
        if _residual(grid, p, i, m1, t_start)[0] < _residual(grid, p, i, m2, t_start)[0]:
            hi = m2
        else:
            lo = m1
    tau = (lo + hi) / 2
    rms, (g, c) = _residual(grid, p, i, tau, t_start)
    return rms, float(g) / scale, float(tau), float(c)


def err_pct(t, v1, v2, iout, t_start: float, fs: float = NOMINAL_FS, **kw) -> tuple[float, float, float]:
    """Return (rms residual in % of full scale, fitted gain, delay)."""
    rms, g, tau, _ = fit(t, v1, v2, iout, t_start, **kw)
    return rms / fs * 100, g, tau


def check_gain(g: float, nominal: float = NOMINAL_K, tol: float = K_TOLERANCE) -> None:
    """Raise unless the fitted gain has the nominal's sign and lies within tol of it."""
    if g * nominal <= 0:
        raise MeasurementError(f"fitted gain {g * 1e6:.4g} uA/V^2 has the wrong sign (nominal {nominal * 1e6:.4g})")
    if abs(g / nominal - 1) > tol:
        raise MeasurementError(
            f"fitted gain {g * 1e6:.4g} uA/V^2 is more than {tol:.0%} from the nominal {nominal * 1e6:.4g}")
