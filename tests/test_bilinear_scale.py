"""Known answer of the bilinear fit on a large grid in amperes"""
from __future__ import annotations

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from meas import bilinear  # noqa: E402


@pytest.mark.parametrize("points", [9, 41])
def test_product_term_survives_a_large_grid(points):
    x, y = (v.ravel() for v in np.meshgrid(np.linspace(-1e-6, 1e-6, points), np.linspace(-1e-6, 1e-6, points)))
    z = 2e-9 - 1e-3 * x + 2e-3 * y + 0.5 * x * y / 1e-6
    coef = bilinear.fit(x, y, z)
    assert coef == pytest.approx([2e-9, -1e-3, 2e-3, 5e5], rel=1e-6)
    dev, fs, _ = bilinear.deviation_pct(x, y, z, 1e-6, 1e-6)
    assert fs == pytest.approx(500e-9, rel=1e-6)
    assert dev == pytest.approx(0.0, abs=1e-6)
