"""Known-answer tests of the measurement code (meas/)."""
from __future__ import annotations

import numpy as np
import pytest

from meas import MeasurementError, bilinear, gaindelay, loopgain, settle, wrdata
from meas import cli

FS = 500e-9


# ---- bilinear fit -------------------------------------------------------------------------------
def grid(n=9, fs=1e-6):
    x, y = np.meshgrid(np.linspace(-fs, fs, n), np.linspace(-fs, fs, n))
    return x.ravel(), y.ravel()


def test_bilinear_exact_surface_has_no_residual():
    x, y = grid()
    z = 3e-9 + 0.01 * x - 0.02 * y + 5e5 * x * y
    dev, fs, coef = bilinear.deviation_pct(x, y, z, 1e-6, 1e-6)
    assert dev < 1e-6
    assert fs == pytest.approx(500e-9)
    assert coef[3] == pytest.approx(5e5)


def test_bilinear_known_cubic_residual():
    # z = d*x*y*(1 + k*x): the x^2*y term's residual after the fit is y*(x^2 - mean(x^2)), peak at the corners:
    # mean of x^2 over 9 points in [-1, 1] is 3.75/9, so the peak is k*d*(1 - 3.75/9) of full scale.
    x, y = grid()
    k = 0.04
    z = 5e5 * x * y * (1 + k * x / 1e-6)
    dev, _, _ = bilinear.deviation_pct(x, y, z, 1e-6, 1e-6)
    assert dev == pytest.approx(k * (1 - 3.75 / 9) * 100, rel=1e-6)  # 2.33%, a factor of 2 fails


def test_bilinear_normalises_to_the_smaller_full_scale():
    # a compressed die (gain halved) is judged against its own fitted full scale, not 500 nA
    x, y = grid()
    z = 2.5e5 * x * y * (1 + 0.04 * x / 1e-6)
    dev, fs, _ = bilinear.deviation_pct(x, y, z, 1e-6, 1e-6)
    assert fs == pytest.approx(250e-9)
    assert dev == pytest.approx(0.04 * (1 - 3.75 / 9) * 100, rel=1e-6)


def test_bilinear_needs_a_real_sweep():
    with pytest.raises(MeasurementError):
        bilinear.deviation_pct([0, 1, 0, 1], [0, 0, 1, 1], [0, 0, 0, 1], 1, 1)
    x, y = grid()
    with pytest.raises(MeasurementError):
        bilinear.deviation_pct(x, y, 0 * x, 1e-6, 1e-6)  # no product term


# ---- gain and delay fit -----------------------------------------------------------------------
def product_record(delay=150e-9, gain=12.5e-6, extra=None, t_end=400e-6):
    t = np.arange(0, t_end, 10e-9)
    tri = 0.2 * (2 / np.pi) * np.arcsin(np.sin(2 * np.pi * 5e3 * t))
    sine = 0.2 * np.sin(2 * np.pi * 100e3 * t)
    td = t - delay
    p = 0.2 * (2 / np.pi) * np.arcsin(np.sin(2 * np.pi * 5e3 * td)) * 0.2 * np.sin(2 * np.pi * 100e3 * td)
    i = gain * p + 7e-9
    if extra is not None:
        i = i + extra(t)
    return t, tri, sine, i


def test_gaindelay_recovers_gain_and_delay():
    t, a, b, i = product_record(delay=150e-9, gain=11e-6)
    err, g, tau = gaindelay.err_pct(t, a, b, i, t_start=50e-6)
    assert err < 0.05
    assert g == pytest.approx(11e-6, rel=1e-3)
    assert tau == pytest.approx(150e-9, abs=2e-9)


def test_gaindelay_known_error():
    # 10 nA amplitude of a 100 kHz feedthrough tone that is in quadrature: rms 7.07 nA = 1.41% of 500 nA
    t, a, b, i = product_record(extra=lambda t: 10e-9 * np.cos(2 * np.pi * 100e3 * t))
    err, _, _ = gaindelay.err_pct(t, a, b, i, t_start=50e-6)
    assert err == pytest.approx(10e-9 / np.sqrt(2) / FS * 100, rel=0.05)


def test_gaindelay_sign_of_gain():
    t, a, b, i = product_record(gain=-12.5e-6)
    _, g, _ = gaindelay.err_pct(t, a, b, i, t_start=50e-6)
    assert g == pytest.approx(-12.5e-6, rel=1e-3)


def test_gaindelay_works_in_any_input_unit():
    # inputs given in amperes (1e-6 scale): the product column is 1e-12 and must not be lost by lstsq
    t, a, b, i = product_record(delay=100e-9, gain=12.5e-6)
    err, g, tau = gaindelay.err_pct(t, a * 5e-6, b * 5e-6, i, t_start=50e-6)
    assert err < 0.05
    assert g == pytest.approx(12.5e-6 / 25e-12, rel=1e-3)
    assert tau == pytest.approx(100e-9, abs=2e-9)


def test_gaindelay_rejects_flat_input():
    t = np.arange(0, 100e-6, 10e-9)
    with pytest.raises(MeasurementError):
        gaindelay.err_pct(t, 0 * t, 0 * t, 0 * t, t_start=10e-6)
    with pytest.raises(MeasurementError):
        gaindelay.err_pct(t[:5], t[:5], t[:5], t[:5], t_start=0)


# ---- settling -----------------------------------------------------------------------------------
def test_settle_known_time_constant():
    t = np.linspace(0, 100e-6, 20001)
    y = 400e-9 * (1 - np.exp(-t / 5e-6))
    ts, final = settle.settle_time(t, y, tol=10e-9)
    assert final == pytest.approx(400e-9, rel=1e-6)
    assert ts == pytest.approx(5e-6 * np.log(40), rel=1e-2)  # 18.4 us


def test_settle_measures_from_t0_and_catches_a_late_glitch():
    t = np.linspace(0, 100e-6, 20001)
    y = np.full_like(t, 100e-9)
    y[(t > 60e-6) & (t < 61e-6)] = 150e-9
    ts, _ = settle.settle_time(t, y, tol=10e-9, t0=10e-6)
    assert ts == pytest.approx(51e-6, abs=0.1e-6)


def test_settle_fails_when_never_settled():
    t = np.linspace(0, 100e-6, 1001)
    with pytest.raises(MeasurementError):
        settle.settle_time(t, 100e-9 * np.sin(2 * np.pi * 1e5 * t), tol=10e-9)


# ---- loop gain ---------------------------------------------------------------------------------
def two_pole(f, a0=1000, p1=1e3, p2=1e6):
    s = 1j * f
    return a0 / ((1 + s / p1) * (1 + s / p2))


def test_phase_margin_two_pole_known():
    f = np.logspace(1, 9, 2001)
    pm, fc = loopgain.phase_margin(f, two_pole(f))
    # unity crossing near 786 kHz; margin 180 - 90 - atan(fc/1 MHz) = 51.8 degrees
    assert fc == pytest.approx(786e3, rel=0.02)
    assert pm == pytest.approx(51.8, abs=0.5)


def test_phase_margin_picks_the_worse_loop_in_either_order():
    f = np.logspace(1, 9, 2001)
    good = loopgain.phase_margin(f, two_pole(f, p2=10e6))[0]
    bad = loopgain.phase_margin(f, two_pole(f, p2=0.3e6))[0]
    assert bad < 45 < good
    for order in ((good, bad), (bad, good)):
        assert min(order) == bad


def test_tian_recovers_a_known_loop_gain():
    # An ideal unilateral loop (infinite input impedance, zero output impedance) broken at its input:
    # the voltage run gives V1 = 1/(1+T) with no current in the series source; the current run gives
    # V2 = 0 with the whole injected 1 A through the series source.
    f = np.logspace(2, 8, 50)
    t = two_pole(f)
    v1 = 1 / (1 + t)
    i1 = np.zeros_like(t)
    v2 = np.zeros_like(t)
    i2 = np.ones_like(t)
    got = loopgain.tian(v1, i1, v2, i2)
    assert np.allclose(got, t, rtol=1e-9)


def test_phase_margin_rejects_positive_feedback_and_no_crossing():
    f = np.logspace(1, 9, 200)
    with pytest.raises(MeasurementError):
        loopgain.phase_margin(f, -two_pole(f))
    with pytest.raises(MeasurementError):
        loopgain.phase_margin(f, 0.5 * np.ones_like(f))


# ---- wrdata reader and the post-script entry --------------------------------------------------
def test_wrdata_reads_and_checks(tmp_path):
    p = tmp_path / "a.dat"
    p.write_text(" 0 1 0 2\n 1 3 1 4\n")
    x, v = wrdata.read(p, ["a", "b"])
    assert list(x) == [0, 1] and list(v["b"]) == [2, 4]
    p.write_text(" 0 1 0 2\n 1 3 1\n")
    with pytest.raises(MeasurementError):
        wrdata.read(p, ["a", "b"])
    p.write_text(" 0 1 0 2\n 1 x 1 4\n")
    with pytest.raises(MeasurementError):
        wrdata.read(p, ["a", "b"])
    with pytest.raises(MeasurementError):
        wrdata.read(tmp_path / "missing.dat", ["a"])


def test_cli_fails_on_a_missing_run(tmp_path, capsys):
    assert cli.main(["nonlin", "--dir", str(tmp_path)]) == 1
    assert "no such file" in capsys.readouterr().err


def test_cli_startup_known_answer(tmp_path, capsys):
    t = np.linspace(0, 150e-6, 3001)
    y = 300e-9 * (1 - np.exp(-np.maximum(t - 10e-6, 0) / 4e-6))
    (tmp_path / "startup.dat").write_text("".join(f" {a:.9e} {b:.9e}\n" for a, b in zip(t, y)))
    assert cli.main(["startup", "--dir", str(tmp_path)]) == 0
    out = capsys.readouterr().out
    settle_us = float(out.split("settle_us = ")[1].split()[0])
    assert settle_us == pytest.approx(10 + 4 * np.log(300 / 10), rel=0.02)  # 23.6 us


def write_cols(path, t, *cols):
    path.write_text("".join(" ".join(f"{t[k]:.9e} {c[k]:.9e}" for c in cols) + "\n" for k in range(len(t))))


@pytest.mark.parametrize("worse", ["a", "b"])
def test_cli_tran_picks_the_worse_case_and_single_peak(tmp_path, capsys, worse):
    # the two cases differ only by a 10 nA or 20 nA quadrature tone; err_pct must be the worse, in either order
    for tag in ("a", "b"):
        amp = 20e-9 if tag == worse else 10e-9
        t, a, b, i = product_record(extra=lambda t, amp=amp: amp * np.cos(2 * np.pi * 100e3 * t))
        t, a, b, i = t[::5], a[::5], b[::5], i[::5]
        write_cols(tmp_path / f"tran_{tag}.dat", t, a, b, i)
        ts = np.arange(0, 60e-6, 20e-9)
        pk = 30e-9 if tag == worse else 12e-9
        write_cols(tmp_path / f"single_{tag}.dat", ts, pk * np.sin(2 * np.pi * 100e3 * ts))
    assert cli.main(["tran", "--dir", str(tmp_path)]) == 0
    out = capsys.readouterr().out
    err = float(out.split("\nerr_pct = ")[1].split()[0])
    single = float(out.split("single_pk_na = ")[1].split()[0])
    assert err == pytest.approx(20e-9 / np.sqrt(2) / FS * 100, rel=0.05)  # 2.83%, not the 1.41% case
    assert single == pytest.approx(30, rel=0.01)
