"""Settling time: when a waveform enters, for good, a band around its final value.

The final value is the mean over the last `tail` share of the record; the record must itself be settled
there (its spread within the band), else the figure can't be made. Given an expected value, the final value
must also lie within `rel` of it, so that a dead or stuck output is never read as settled. The settling
time is the first time after which every later sample stays within +-tol of the final value, measured
from t0.
"""
from __future__ import annotations

import numpy as np

from . import MeasurementError


def settle_time(t, y, tol: float, t0: float = 0.0, tail: float = 0.1,
                expected: float | None = None, rel: float = 0.1) -> tuple[float, float]:
    """Return (settling time after t0 in s, final value)."""
    t = np.asarray(t, dtype=float)
    y = np.asarray(y, dtype=float)
    if len(t) != len(y) or len(t) < 10:
        raise MeasurementError("need matching time and value arrays of at least 10 points")
    if tol <= 0:
        raise MeasurementError("tolerance must be positive")
    if not 0 < tail <= 1:
        raise MeasurementError("tail must be a share of the record in (0, 1]")
    last = t >= t[-1] - tail * (t[-1] - t[0])
    final = float(np.mean(y[last]))
    if np.max(np.abs(y[last] - final)) > tol:
        raise MeasurementError("not settled by the end of the record")

    # check the final value against the expected one
    if expected is not None:
        if expected == 0:
            raise MeasurementError("the expected final value is zero: nothing to settle to")
        if abs(final - expected) > rel * abs(expected):
            raise MeasurementError(
                f"settled at {final:.4g}, more than {rel:.0%} from the expected {expected:.4g}")

    outside = np.nonzero(np.abs(y - final) > tol)[0]
    if len(outside) == 0:
        return 0.0, final
    k = outside[-1]
    return max(float(t[k + 1]) - t0, 0.0), final
