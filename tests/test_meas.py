"""Known-answer tests of the measurement code (meas/)."""
from __future__ import annotations

import sys
from pathlib import Path

import numpy as np
import pytest

from meas import MeasurementError, bilinear, gaindelay, loopgain, settle, wrdata
from meas import cli

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))
import loopcut  # noqa: E402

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


def test_settle_checks_the_expected_value():
    t = np.linspace(0, 100e-6, 20001)
    y = 400e-9 * (1 - np.exp(-t / 5e-6))
    ts, _ = settle.settle_time(t, y, tol=10e-9, expected=430e-9, rel=0.1)
    assert ts == pytest.approx(5e-6 * np.log(40), rel=1e-2)
    with pytest.raises(MeasurementError):
        settle.settle_time(t, y, tol=10e-9, expected=450e-9, rel=0.1)  # 11% low
    with pytest.raises(MeasurementError):
        settle.settle_time(t, 0 * t, tol=10e-9, expected=450e-9)  # a flat zero is not settled
    with pytest.raises(MeasurementError):
        settle.settle_time(t, -y, tol=10e-9, expected=400e-9)  # wrong sign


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


def test_check_gain_limits():
    gaindelay.check_gain(gaindelay.NOMINAL_K * 1.09)
    gaindelay.check_gain(gaindelay.NOMINAL_K * 0.91)
    for factor in (1.11, 0.89, 0.5, 2.0, -1.0, 0.0):
        with pytest.raises(MeasurementError):
            gaindelay.check_gain(gaindelay.NOMINAL_K * factor)


@pytest.mark.parametrize("gain", [-12.5e-6, 6.25e-6, 25e-6])
def test_cli_tran_fails_on_a_wrong_product(tmp_path, capsys, gain):
    # a clean fit of a negated, halved or doubled product has a small residual but must not pass
    for tag in ("a", "b"):
        t, a, b, i = product_record(gain=gain if tag == "b" else 12.5e-6)
        t, a, b, i = t[::5], a[::5], b[::5], i[::5]
        write_cols(tmp_path / f"tran_{tag}.dat", t, a, b, i)
        ts = np.arange(0, 60e-6, 20e-9)
        write_cols(tmp_path / f"single_{tag}.dat", ts, 5e-9 * np.sin(2 * np.pi * 100e3 * ts))
    assert cli.main(["tran", "--dir", str(tmp_path)]) == 1
    captured = capsys.readouterr()
    assert "tran_b.dat" in captured.err and "gain" in captured.err
    assert "err_pct" not in figures(captured.out)


# ---- start-up post script -----------------------------------------------------------------------
# start-up devices' (peak, idle) currents of a plain start: the bias kick, and the gm devices nearly off
# (the NMOS ones written with the opposite sign, as ngspice gives them)
KICKS = {"bias": (800e-9, 2e-12), "gm1": (-30e-9, -1e-12), "gm2": (-40e-9, -3e-12)}


def kick(t, at, width, peak, idle):
    """A start-up device's current: idle, plus a pulse that reaches peak on the sample nearest `at`."""
    at = t[np.argmin(np.abs(t - at))]
    return idle + (peak - idle) * np.exp(-((t - at) / width) ** 2)


def startup_record(ramp, final, delay, tau, t_end, step, kicks=None):
    """Supply ramp from 0 over `ramp`; output rises as final * (1 - exp(-(t - delay)/tau)) after `delay`; each
    start-up device kicks at the ramp's middle for a tenth of the delay."""
    t = np.arange(0, t_end + step / 2, step)
    vs = 1.2 * np.minimum(t / ramp, 1.0)
    iout = final * (1 - np.exp(-np.maximum(t - delay, 0) / tau))
    su = [kick(t, ramp / 2, delay / 10, *k) for k in (kicks or KICKS).values()]
    return (t, iout, vs, 0.9 * vs, *su)


def write_startup(d, expected, fast, slow, kicks=None):
    """fast and slow: (final, delay, tau) of each ramp's output; kicks: {ramp: start-up currents} if not KICKS."""
    (d / "startup_dc.dat").write_text(f" 1.2 {expected:.9e} 1.2 0.9\n")
    for tag, ramp, t_end, step, (final, delay, tau) in (
            ("fast", 1e-6, 151e-6, 0.1e-6, fast), ("slow", 1e-3, 1.15e-3, 0.1e-6, slow)):
        cols = startup_record(ramp, final, delay, tau, t_end, step, (kicks or {}).get(tag))
        write_cols(d / f"startup_{tag}.dat", *cols)


def settle_known(final, delay, tau, ramp):
    """Settling time in us from the end of the ramp, for an output that starts `delay` after the ramp's start."""
    return max(delay + tau * np.log(final / 10e-9) - ramp, 0.0) * 1e6


def figures(out):
    """The `name = number` lines of a post script's output."""
    return {name: float(value) for name, value in (line.split(" = ") for line in out.splitlines() if " = " in line)}


@pytest.mark.parametrize("fast, slow", [
    ((450e-9, 10e-6, 4e-6), (450e-9, 1010e-6, 8e-6)),  # the slow ramp is the worse
    ((450e-9, 30e-6, 8e-6), (450e-9, 12e-6, 2e-6)),    # the fast ramp is the worse
])
def test_cli_startup_reports_the_worse_ramp(tmp_path, capsys, fast, slow):
    write_startup(tmp_path, 440e-9, fast, slow)
    assert cli.main(["startup", "--dir", str(tmp_path)]) == 0
    got = figures(capsys.readouterr().out)
    want_fast, want_slow = settle_known(*fast, ramp=1e-6), settle_known(*slow, ramp=1e-3)
    assert got["settle_fast_us"] == pytest.approx(want_fast, rel=0.01)
    assert got["settle_slow_us"] == pytest.approx(want_slow, rel=0.01)
    assert got["settle_us"] == pytest.approx(max(want_fast, want_slow), rel=0.01)
    assert got["expected_na"] == pytest.approx(440, rel=1e-6)
    assert got["final_slow_na"] == pytest.approx(450, rel=1e-3)
    assert got["settle_vdd_slow_v"] == pytest.approx(1.2, rel=0.01)


def test_cli_startup_reads_a_flat_zero_as_unsettled(tmp_path, capsys):
    write_startup(tmp_path, 440e-9, (0.0, 10e-6, 4e-6), (0.0, 980e-6, 8e-6))
    assert cli.main(["startup", "--dir", str(tmp_path)]) == 0
    captured = capsys.readouterr()
    got = figures(captured.out)
    assert "startup_fast.dat: not settled" in captured.out
    assert got["settled_fast"] == 0 and got["settled_slow"] == 0
    assert got["settle_us"] == pytest.approx(150, rel=0.01)  # the record's span, over the 100 us limit
    assert got["final_fast_na"] == pytest.approx(0, abs=1e-6)


def test_cli_startup_reads_a_final_value_20pct_off_as_unsettled(tmp_path, capsys):
    # the fast ramp is fine; the slow one settles 20% high, as a bias caught in a second state would
    write_startup(tmp_path, 440e-9, (440e-9, 10e-6, 4e-6), (528e-9, 980e-6, 8e-6))
    assert cli.main(["startup", "--dir", str(tmp_path)]) == 0
    got = figures(capsys.readouterr().out)
    assert got["settled_fast"] == 1 and got["settled_slow"] == 0
    assert got["settle_fast_us"] == pytest.approx(settle_known(440e-9, 10e-6, 4e-6, ramp=1e-6), rel=0.01)
    assert got["settle_slow_us"] == pytest.approx(150, rel=0.01)
    assert got["settle_us"] == pytest.approx(150, rel=0.01)


def test_cli_startup_fails_on_a_short_record(tmp_path, capsys):
    write_startup(tmp_path, 440e-9, (440e-9, 10e-6, 4e-6), (440e-9, 980e-6, 8e-6))
    names = ["iout", "vs", "pb", "subias", "sugm1", "sugm2"]
    t, y = wrdata.read(tmp_path / "startup_fast.dat", names)
    keep = t <= 100e-6
    write_cols(tmp_path / "startup_fast.dat", t[keep], *(y[name][keep] for name in names))
    assert cli.main(["startup", "--dir", str(tmp_path)]) == 1
    assert "record ends" in capsys.readouterr().err


@pytest.mark.parametrize("expected", [0.0, -440e-9, 200e-9, 800e-9])
def test_cli_startup_fails_on_a_dead_expected_product(tmp_path, capsys, expected):
    write_startup(tmp_path, expected, (expected, 10e-6, 4e-6), (expected, 980e-6, 8e-6))
    assert cli.main(["startup", "--dir", str(tmp_path)]) == 1
    assert "expected product" in capsys.readouterr().err


def test_cli_startup_fails_on_a_missing_slow_ramp(tmp_path, capsys):
    write_startup(tmp_path, 440e-9, (440e-9, 10e-6, 4e-6), (440e-9, 980e-6, 8e-6))
    # the same 1 us ramp written twice: the deck's alter of the supply did not take
    write_cols(tmp_path / "startup_slow.dat", *startup_record(1e-6, 440e-9, 10e-6, 4e-6, 1.15e-3, 0.5e-6))
    assert cli.main(["startup", "--dir", str(tmp_path)]) == 1
    assert "planned ramp" in capsys.readouterr().err
    (tmp_path / "startup_slow.dat").unlink()
    assert cli.main(["startup", "--dir", str(tmp_path)]) == 1
    assert "no such file" in capsys.readouterr().err


def test_cli_startup_reports_each_start_up_device(tmp_path, capsys):
    write_startup(tmp_path, 440e-9, (440e-9, 10e-6, 4e-6), (440e-9, 1010e-6, 8e-6))
    assert cli.main(["startup", "--dir", str(tmp_path)]) == 0
    got = figures(capsys.readouterr().out)
    for name, (peak, idle) in KICKS.items():
        for tag in ("fast", "slow"):
            assert got[f"su_{name}_peak_{tag}_na"] == pytest.approx(abs(peak) * 1e9, rel=1e-4)
            assert got[f"su_{name}_idle_{tag}_na"] == pytest.approx(abs(idle) * 1e9, rel=1e-3)
    assert got["su_bias_peak_na"] == pytest.approx(800, rel=1e-4)
    assert got["su_gm2_idle_na"] == pytest.approx(3e-3, rel=1e-3)


@pytest.mark.parametrize("weak, leaky", [("fast", "slow"), ("slow", "fast")])
def test_cli_startup_takes_the_stronger_kick_and_the_larger_idle(tmp_path, capsys, weak, leaky):
    # one ramp kicks the bias master with 0.3 nA instead of 800 nA (as a slow ramp can); the other leaves 5 nA
    # flowing after settling
    kicks = {tag: dict(KICKS) for tag in ("fast", "slow")}
    kicks[weak]["bias"] = (0.3e-9, 2e-12)
    kicks[leaky]["bias"] = (800e-9, 5e-9)
    kicks[weak]["gm2"] = (-1.3e-6, -3e-12)
    write_startup(tmp_path, 440e-9, (440e-9, 10e-6, 4e-6), (440e-9, 1010e-6, 8e-6), kicks)
    assert cli.main(["startup", "--dir", str(tmp_path)]) == 0
    got = figures(capsys.readouterr().out)
    assert got[f"su_bias_peak_{weak}_na"] == pytest.approx(0.3, rel=1e-3)
    assert got[f"su_bias_peak_{leaky}_na"] == pytest.approx(800, rel=1e-4)
    assert got["su_bias_peak_na"] == pytest.approx(800, rel=1e-4)
    assert got[f"su_bias_idle_{leaky}_na"] == pytest.approx(5, rel=1e-3)
    assert got["su_bias_idle_na"] == pytest.approx(5, rel=1e-3)
    assert got["su_gm1_peak_na"] == pytest.approx(30, rel=1e-4)
    assert got["su_gm2_peak_na"] == pytest.approx(1300, rel=1e-4)


def test_cli_startup_reads_a_cut_start_up_path(tmp_path, capsys):
    # neither ramp kicks the bias master: the peak stays at the femtoamperes of a floating drain
    kicks = {tag: {**KICKS, "bias": (2e-15, 1e-15)} for tag in ("fast", "slow")}
    write_startup(tmp_path, 440e-9, (440e-9, 10e-6, 4e-6), (440e-9, 1010e-6, 8e-6), kicks)
    assert cli.main(["startup", "--dir", str(tmp_path)]) == 0
    got = figures(capsys.readouterr().out)
    assert got["su_bias_peak_na"] == pytest.approx(2e-6, rel=1e-3)


def test_cli_startup_fails_without_the_start_up_currents(tmp_path, capsys):
    write_startup(tmp_path, 440e-9, (440e-9, 10e-6, 4e-6), (440e-9, 1010e-6, 8e-6))
    t, y = wrdata.read(tmp_path / "startup_slow.dat", ["iout", "vs", "pb", "subias", "sugm1", "sugm2"])
    write_cols(tmp_path / "startup_slow.dat", t, y["iout"], y["vs"], y["pb"])
    assert cli.main(["startup", "--dir", str(tmp_path)]) == 1
    assert "startup_slow.dat" in capsys.readouterr().err
    y["sugm1"][len(t) // 2] = np.nan
    write_cols(tmp_path / "startup_slow.dat", t, *y.values())
    assert cli.main(["startup", "--dir", str(tmp_path)]) == 1
    assert "not finite" in capsys.readouterr().err


# ---- nonlinearity post script -------------------------------------------------------------------
def write_nonlin(d, i1, i2, k=0.04, planned=(9, 9), ends=(1e-6, 1e-6)):
    """Write the sweep of the points (i1, i2), a 4% cubic on input 1, with the planned grid and ends."""
    z = 5e5 * i1 * i2 * (1 + k * i1 / 1e-6)
    d.joinpath("nonlin.dat").write_text(
        "".join(f" 0 {a:.9e} 0 {b:.9e} 0 {c:.9e}\n" for a, b, c in zip(i1, i2, z)))
    d.joinpath("nonlin_grid.dat").write_text(f" 1.2 {planned[0]} 1.2 {planned[1]}\n")
    d.joinpath("nonlin_fs.dat").write_text(f" 0 {ends[0]:.9e} 0 {ends[1]:.9e}\n")


def sweep_grid(lo1, hi1, lo2, hi2, n=9):
    # input 1 is the inner sweep, as ngspice's nested dc writes it
    x, y = np.meshgrid(np.linspace(lo1, hi1, n), np.linspace(lo2, hi2, n))
    return x.ravel(), y.ravel()


def test_cli_nonlin_full_grid_known_answer(tmp_path, capsys):
    i1, i2 = sweep_grid(-1e-6, 1e-6, -1e-6, 1e-6)
    write_nonlin(tmp_path, i1, i2)
    assert cli.main(["nonlin", "--dir", str(tmp_path)]) == 0
    got = figures(capsys.readouterr().out)
    assert got["dev_pct"] == pytest.approx(0.04 * (1 - 3.75 / 9) * 100, rel=1e-4)
    assert got["reach1_ua"] == pytest.approx(1.0, rel=1e-6)


def test_cli_nonlin_reach_reads_what_was_reached(tmp_path, capsys):
    # planned to 1 uA on each; input 1 reached -1.05 to +1.2 uA, input 2 -1.3 to +1.1 uA
    i1, i2 = sweep_grid(-1.05e-6, 1.2e-6, -1.3e-6, 1.1e-6)
    write_nonlin(tmp_path, i1, i2)
    assert cli.main(["nonlin", "--dir", str(tmp_path)]) == 0
    got = figures(capsys.readouterr().out)
    assert got["reach1_ua"] == pytest.approx(1.05, rel=1e-6)
    assert got["reach2_ua"] == pytest.approx(1.1, rel=1e-6)


def test_cli_nonlin_fails_short_of_the_planned_reach(tmp_path, capsys):
    i1, i2 = sweep_grid(-1e-6, 1e-6, -0.5e-6, 0.5e-6)
    write_nonlin(tmp_path, i1, i2)
    assert cli.main(["nonlin", "--dir", str(tmp_path)]) == 1
    assert "input 2 reaches" in capsys.readouterr().err


@pytest.mark.parametrize("cut", ["last_row", "one_point", "repeated_point", "one_polarity", "planned_larger"])
def test_cli_nonlin_refuses_a_partial_grid(tmp_path, capsys, cut):
    i1, i2 = sweep_grid(-1e-6, 1e-6, -1e-6, 1e-6)
    planned = (9, 9)
    if cut == "last_row":
        i1, i2 = i1[:-9], i2[:-9]  # the sweep stopped after 8 values of input 2
    elif cut == "one_point":
        i1, i2 = i1[:-1], i2[:-1]
    elif cut == "repeated_point":
        i1, i2 = i1.copy(), i2.copy()
        i1[-1], i2[-1] = i1[-2], i2[-2]  # 81 points, one pair missing
    elif cut == "one_polarity":
        i1, i2 = sweep_grid(0, 1e-6, -1e-6, 1e-6)
    elif cut == "planned_larger":
        planned = (11, 9)
    write_nonlin(tmp_path, i1, i2, planned=planned)
    assert cli.main(["nonlin", "--dir", str(tmp_path)]) == 1
    captured = capsys.readouterr()
    assert "nonlin.dat" in captured.err
    assert "dev_pct" not in figures(captured.out)


# ---- loop post script ---------------------------------------------------------------------------
def two_pole_crossing(a0, p1, p2):
    """Unity crossing of two_pole(), from |T| = 1 solved as a quadratic in fc^2."""
    b = 1 / p1 ** 2 + 1 / p2 ** 2
    c = 1 - a0 ** 2
    x = (-b + np.sqrt(b * b - 4 * c / (p1 * p2) ** 2)) / (2 / (p1 * p2) ** 2)
    return np.sqrt(x)


def two_pole_margin(a0, p1, p2):
    """Phase margin in degrees of two_pole()."""
    fc = two_pole_crossing(a0, p1, p2)
    return 180 - np.degrees(np.arctan(fc / p1) + np.arctan(fc / p2))


def write_loop(d, poles, count=None, name="bx", a0=1000, sign=1, p1=1e3):
    """One state a second pole; the ideal unilateral loop of test_tian_recovers_a_known_loop_gain."""
    f = np.logspace(1, 9, 321)
    d.joinpath(f"loopstates_{name}").write_text(f" 1 {len(poles) if count is None else count}\n")
    for k, p2 in enumerate(poles, 1):
        t = sign * two_pole(f, a0=a0, p1=p1, p2=p2)
        v1 = 1 / (1 + t)
        for kind, v, i in (("loopv", v1, 0 * v1), ("loopi", 0 * v1, 1 + 0 * v1)):
            d.joinpath(f"{kind}_{name}{k}").write_text("".join(
                f" {f[n]:.12e} {v[n].real:.12e} {v[n].imag:.12e} {f[n]:.12e} {i[n].real:.12e} {i[n].imag:.12e}\n"
                for n in range(len(f))))


@pytest.mark.parametrize("poles", [(10e6, 0.3e6, 1e6), (1e6, 10e6, 0.3e6), (0.3e6, 1e6, 10e6)])
def test_cli_loop_picks_the_worst_state_in_any_order(tmp_path, capsys, poles):
    write_loop(tmp_path, poles)
    assert cli.main(["loop", "--dir", str(tmp_path)]) == 0
    got = figures(capsys.readouterr().out)
    bad = two_pole_margin(1000, 1e3, 0.3e6)
    assert two_pole_margin(1000, 1e3, 1e6) == pytest.approx(51.9, abs=0.05)
    assert got["pm_deg"] == pytest.approx(bad, abs=0.3)  # 30.7 deg, not the 51.9 or 84.4 deg states
    for k, p2 in enumerate(poles, 1):
        assert got[f"pm_bx{k}_deg"] == pytest.approx(two_pole_margin(1000, 1e3, p2), abs=0.3)


@pytest.mark.parametrize("lose", ["loopv_bx2", "loopi_bx3", "loopstates_bx"])
def test_cli_loop_refuses_a_missing_state(tmp_path, capsys, lose):
    write_loop(tmp_path, (10e6, 1e6, 0.3e6))
    (tmp_path / lose).unlink()
    assert cli.main(["loop", "--dir", str(tmp_path)]) == 1
    captured = capsys.readouterr()
    assert "pm_deg" not in figures(captured.out)


def test_cli_loop_refuses_states_beyond_the_plan(tmp_path, capsys):
    # two states planned, three written: the plan and the deck disagree
    write_loop(tmp_path, (10e6, 1e6, 0.3e6), count=2)
    assert cli.main(["loop", "--dir", str(tmp_path)]) == 1
    assert "unplanned" in capsys.readouterr().err
    short = tmp_path / "short"
    short.mkdir()
    write_loop(short, (10e6, 1e6), count=3)
    assert cli.main(["loop", "--dir", str(short)]) == 1
    assert "loopv_bx3" in capsys.readouterr().err


@pytest.mark.parametrize("first, second", [(1e6, 0.3e6), (0.3e6, 1e6)])
def test_cli_loop_picks_the_worst_loop_in_either_order(tmp_path, capsys, first, second):
    write_loop(tmp_path, (first, 10e6), name="bx")
    write_loop(tmp_path, (second,), name="byf")
    assert cli.main(["loop", "--dir", str(tmp_path)]) == 0
    got = figures(capsys.readouterr().out)
    assert got["pm_deg"] == pytest.approx(two_pole_margin(1000, 1e3, 0.3e6), abs=0.3)
    assert got["pm_byf1_deg"] == pytest.approx(two_pole_margin(1000, 1e3, second), abs=0.3)
    assert got["t0_bx1_db"] == pytest.approx(60, abs=0.01)
    assert got["fc_bx1_khz"] == pytest.approx(two_pole_crossing(1000, 1e3, first) / 1e3, rel=0.02)


@pytest.mark.parametrize("a0, p1, why", [(0.5, 1e3, "below 1 at the lowest frequency"),
                                        (100, 1e8, "never falls through 1")])
def test_cli_loop_reports_a_loop_without_crossing(tmp_path, capsys, a0, p1, why):
    # the second case still has a gain of 7 at 1 GHz
    write_loop(tmp_path, (1e6,), name="bx")
    write_loop(tmp_path, (1e9, 1e9), name="eqa", a0=a0, p1=p1)
    assert cli.main(["loop", "--dir", str(tmp_path)]) == 1
    captured = capsys.readouterr()
    got = figures(captured.out)
    assert "eqa1" in captured.err and "eqa2" in captured.err and why in captured.err
    assert "pm_bx1_deg" in got and "pm_deg" not in got


def test_cli_loop_reports_positive_feedback(tmp_path, capsys):
    write_loop(tmp_path, (1e6,), name="byf", sign=-1)
    assert cli.main(["loop", "--dir", str(tmp_path)]) == 1
    assert "byf1" in capsys.readouterr().err


def test_cli_loop_refuses_a_name_that_ends_in_a_digit(tmp_path, capsys):
    # tail1 with state 1 would read as tail11
    write_loop(tmp_path, (1e6,), name="tail1")
    assert cli.main(["loop", "--dir", str(tmp_path)]) == 1
    assert "end in a letter" in capsys.readouterr().err


# ---- loop-probe copies --------------------------------------------------------------------------
CELL = ".subckt amp A B\n*.PININFO A:B B:B\nXM1 D G A A sg13_lv_nmos w=1u l=1u\nXM2 G D B B sg13_lv_pmos\n.ends\n"


def test_loopcut_probe_moves_the_gate_and_places_a_tian_pair():
    out = loopcut.probe_cell(CELL, "amp", ["XM1:1:LG"])
    lines = out.splitlines()
    assert ".subckt amp_loop A B" in lines
    assert "XM1 D LG A A sg13_lv_nmos w=1u l=1u" in lines
    assert "XM2 G D B B sg13_lv_pmos" in lines
    assert "Vloop_LG LG G dc 0 ac 0" in lines and "Iloop_LG 0 LG dc 0 ac 0" in lines
    assert "* cuts: XM1:1:LG" in lines


@pytest.mark.parametrize("cut", ["XM9:1:LG", "XM1:1:D", "XM1:4:LG", "XM1:LG"])
def test_loopcut_probe_refuses_a_wrong_cut(cut):
    with pytest.raises(SystemExit):
        loopcut.probe_cell(CELL, "amp", [cut])


FINGERS = (".subckt amp A B\nX1 D G A A sg13_lv_nmos w=1u l=1u\nX2 A G D A sg13_lv_nmos w=1u l=1u\n"
           "X3 G D B B sg13_lv_pmos w=1u l=1u\nX4 B G A rppd w=1u l=9u\nX5 D A G A sg13_lv_nmos w=1u l=1u\n.ends\n")


def test_loopcut_probe_by_model_and_net_moves_every_finger_only():
    # the two nmos fingers with their gate on G move; the pmos, the resistor and the nmos whose drain is G do not
    lines = loopcut.probe_cell(FINGERS, "amp", ["sg13_lv_nmos@G:1:LG"]).splitlines()
    assert "X1 D LG A A sg13_lv_nmos w=1u l=1u" in lines and "X2 A LG D A sg13_lv_nmos w=1u l=1u" in lines
    assert "X3 G D B B sg13_lv_pmos w=1u l=1u" in lines and "X4 B G A rppd w=1u l=9u" in lines
    assert "X5 D A G A sg13_lv_nmos w=1u l=1u" in lines
    assert "Vloop_LG LG G dc 0 ac 0" in lines and "* cuts: sg13_lv_nmos@G:1:LG" in lines


@pytest.mark.parametrize("cut", ["sg13_lv_nmos@B:1:LG", "sg13_lv_pmos@G:1:LG", "rppd@A:1:LG"])
def test_loopcut_probe_by_model_and_net_refuses_no_match(cut):
    with pytest.raises(SystemExit):
        loopcut.probe_cell(FINGERS, "amp", [cut])


DRIVERS = (".subckt amp A B\nXn G D A A sg13_lv_nmos w=1u l=1u\nXp G B A B sg13_lv_pmos w=1u l=1u\n"
           "Xl A G A A sg13_lv_nmos w=1u l=1u\nXr G A A rppd w=1u l=9u\nXc A G cap_cmim w=9u l=9u\n.ends\n")


def test_loopcut_probe_joined_cuts_move_every_load_of_a_node_to_one_net():
    # the gate finger, the resistor's first terminal and the capacitor's second move from G to LG; the
    # drivers (drains on G) stay
    cut = "sg13_lv_nmos@G:1+rppd@G:0+cap_cmim@G:1:LG"
    lines = loopcut.probe_cell(DRIVERS, "amp", [cut]).splitlines()
    assert "Xl A LG A A sg13_lv_nmos w=1u l=1u" in lines and "Xr LG A A rppd w=1u l=9u" in lines
    assert "Xc A LG cap_cmim w=9u l=9u" in lines
    assert "Xn G D A A sg13_lv_nmos w=1u l=1u" in lines and "Xp G B A B sg13_lv_pmos w=1u l=1u" in lines
    assert sum(l.startswith("Vloop_") for l in lines) == 1 and "Vloop_LG LG G dc 0 ac 0" in lines
    assert f"* cuts: {cut}" in lines


@pytest.mark.parametrize("cut", ["sg13_lv_nmos@G:1+rppd@B:0:LG", "Xl:1+Xl:1:LG", "Xl:1+Xn:1:LG",
                                 "sg13_lv_nmos@G:1+:LG", "sg13_lv_nmos@G:x+rppd@G:0:LG"])
def test_loopcut_probe_joined_cuts_refuse_a_miss_a_repeat_two_nets_or_bad_syntax(cut):
    with pytest.raises(SystemExit):
        loopcut.probe_cell(DRIVERS, "amp", [cut])


def test_loopcut_swap_rewires_and_exposes():
    top = ".subckt top A B\nXa A N amp\nXs A B N seq\n.ends\n"
    out = loopcut.swap_top(top, "top", "top_loop", ["Xa=amp_loop"], ["Xs:N=N_SEQ"], ["N"]).splitlines()
    assert ".subckt top_loop A B N" in out
    assert "Xa A N amp_loop" in out and "Xs A B N_SEQ seq" in out
    with pytest.raises(SystemExit):
        loopcut.swap_top(top, "top", "top_loop", ["Xb=amp_loop"], [], [])
