"""Phase margin of a loop gain T(f), measured by Tian's double injection.

Tian's method breaks no DC path: a series voltage source and a shunt current source at the break point
are excited in turn, and T = -1 / (1 - 1 / (2*(I1*V2 - V1*I2) + V1 + I2)) with V1, I1 the node voltage
and the series source's current in the voltage-injection run and V2, I2 those of the current-injection
run. T is positive at low frequency for negative feedback; the phase margin is 180 degrees plus T's
unwrapped phase at each frequency where |T| falls through 1, and the worst of those is returned.
"""
from __future__ import annotations

import numpy as np

from . import MeasurementError


def tian(v1, i1, v2, i2) -> np.ndarray:
    v1, i1, v2, i2 = (np.asarray(a, dtype=complex) for a in (v1, i1, v2, i2))
    d = 2 * (i1 * v2 - v1 * i2) + v1 + i2
    return -1.0 / (1.0 - 1.0 / d)


def phase_margin(f, t) -> tuple[float, float]:
    """Return (worst phase margin in degrees, frequency of that crossing in Hz)."""
    f = np.asarray(f, dtype=float)
    t = np.asarray(t, dtype=complex)
    if len(f) != len(t) or len(f) < 3:
        raise MeasurementError("need matching frequency and loop-gain arrays of at least 3 points")
    if np.any(np.diff(f) <= 0):
        raise MeasurementError("frequency is not increasing")
    mag = np.abs(t)
    if t[0].real <= 0:
        raise MeasurementError("loop gain is not positive at the lowest frequency: positive feedback or a wrong sign")
    if mag[0] <= 1:
        raise MeasurementError("loop gain is below 1 at the lowest frequency: no loop found")
    phase = np.degrees(np.unwrap(np.angle(t)))
    crossings = np.nonzero((mag[:-1] > 1) & (mag[1:] <= 1))[0]
    if len(crossings) == 0:
        raise MeasurementError("loop gain never falls through 1 in the swept range")
    worst = None
    for k in crossings:
        lf = np.log(f[k:k + 2])
        lm = np.log(mag[k:k + 2])
        w = (0 - lm[0]) / (lm[1] - lm[0])
        ph = phase[k] + w * (phase[k + 1] - phase[k])
        fc = float(np.exp(lf[0] + w * (lf[1] - lf[0])))
        pm = 180.0 + ph
        if worst is None or pm < worst[0]:
            worst = (float(pm), fc)
    return worst
