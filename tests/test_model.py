"""Known-answer tests of the error-and-noise model and its fit"""
from __future__ import annotations

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from meas import MeasurementError  # noqa: E402
from model import fit  # noqa: E402
from model import hornbeam as hb  # noqa: E402

UT = hb.thermal_voltage(27.0)
BIAS = hb.CoreBias(vdd=1.2, by=0.95, vcp=0.6, temp_c=27.0)


def ideal_core(gamma=None):
    """Deep weak inversion, no drain term, copies far in saturation; a constant slope factor unless gamma."""
    if gamma is None:
        device = hb.CoreDevice(vt0=1.1, gamma=0.3, phi=0.8, i_spec=100.0, sigma=0.0, slope=1.25)
    else:
        device = hb.CoreDevice(vt0=0.4, gamma=gamma, phi=0.8, i_spec=1e-3, sigma=0.0)
    return hb.Core(device, hb.Cascode(vc0=-0.3, nc=0.0), follower_vsg=0.3, level_shift=0.35)


def product(core, i2, iin1, iin2):
    state = core.solve(i2, i2 + iin1, i2 + iin2, BIAS)
    return float(state["io1"] - state["io2"])


def write_rows(path, scale, *columns):
    with open(path, "w") as f:
        for k, x in enumerate(scale):
            f.write(" ".join(f"{x:.10e} {c[k]:.10e}" for c in columns) + "\n")


# ---- equations ----

def test_ekv_interpolation_is_exponential_in_weak_and_square_in_strong_inversion():
    assert hb.ekv_interpolation(-20.0) == pytest.approx(np.exp(-20.0), rel=1e-6)
    assert hb.ekv_interpolation(40.0) == pytest.approx(400.0, rel=1e-6)


def test_ideal_core_multiplies_with_the_right_sign():
    core = ideal_core()
    assert product(core, 2e-6, 1e-6, 1e-6) == pytest.approx(0.5e-6, rel=0.01)
    assert product(core, 2e-6, -1e-6, 1e-6) == pytest.approx(-0.5e-6, rel=0.01)
    assert product(core, 2e-6, 1e-6, -1e-6) == pytest.approx(-0.5e-6, rel=0.01)
    assert product(core, 2e-6, 0.0, 1e-6) == pytest.approx(0.0, abs=1e-10)


@pytest.mark.parametrize("slope", [1.0, 1.25])
def test_weak_inversion_current_follows_the_letters_eq1(slope):
    # I = I0 exp((VSG + (n - 1) VSB) / (n UT)): 100 mV more VSG, or 100 mV of source-to-well bias
    device = hb.CoreDevice(vt0=1.1, gamma=0.3, phi=0.8, i_spec=100.0, sigma=0.0, slope=slope)
    base = float(device.current(0.4, 0.2, 0.6, UT))
    gate = float(device.current(0.5, 0.2, 0.6, UT))
    well = float(device.current(0.4, 0.3, 0.6, UT))
    assert gate / base == pytest.approx(np.exp(0.1 / (slope * UT)), rel=2e-3)
    assert well / base == pytest.approx(np.exp((slope - 1) * 0.1 / (slope * UT)), rel=2e-3)


def test_ideal_core_surface_is_the_letters_product():
    core = ideal_core()
    grid = np.linspace(-1e-6, 1e-6, 9)
    iin1, iin2 = (v.ravel() for v in np.meshgrid(grid, grid))
    state = core.solve(np.full_like(iin1, 2e-6), 2e-6 + iin1, 2e-6 + iin2, BIAS)
    assert np.max(np.abs((state["io1"] - state["io2"]) - iin1 * iin2 / 2e-6)) < 0.01 * 500e-9


def test_ideal_core_divides_by_the_divisor():
    core = ideal_core()
    assert product(core, 4e-6, 1e-6, 1e-6) == pytest.approx(0.25e-6, rel=0.01)


def test_gate_dependent_slope_factor_compresses_the_product():
    ideal, real = product(ideal_core(), 2e-6, 1e-6, 1e-6), product(ideal_core(0.3), 2e-6, 1e-6, 1e-6)
    assert real < ideal * 0.99


def test_diode_out_of_saturation_carries_less_than_its_copy():
    device = hb.CoreDevice(vt0=0.4, gamma=0.3, phi=0.8, i_spec=1e-3, sigma=0.0)
    vsg = float(device.diode_vsg(2e-6, 0.25, UT))
    assert device.current(vsg, 0.25, vsg, UT) == pytest.approx(2e-6, rel=1e-6)
    assert device.current(vsg, 0.25, 0.5, UT) > 2e-6 * (1 + np.exp(-vsg / UT) * 0.9)


def test_regulated_master_sets_its_gate_at_the_copies_drain():
    device = hb.CoreDevice(vt0=0.4, gamma=0.3, phi=0.8, i_spec=1e-3, sigma=0.0)
    vsd = 3 * UT
    vsg = float(device.gate_for(2e-6, 0.25, vsd, UT))
    assert device.current(vsg, 0.25, vsd, UT) == pytest.approx(2e-6, rel=1e-6)
    # out of saturation the master needs more gate than at 10 kT/q
    assert vsg > float(device.gate_for(2e-6, 0.25, 10 * UT, UT)) + 0.5 * UT * np.exp(-3)


def test_masters_at_the_copies_drain_leave_no_feedthrough():
    device = hb.CoreDevice(vt0=0.4, gamma=0.3, phi=0.8, i_spec=1e-3, sigma=0.0)
    # every drain, master and copy, 3 kT/q below VDD: far from saturation, yet shared
    core = hb.Core(device, hb.Cascode(vc0=1.2 - 0.6 - 3 * UT, nc=0.0), follower_vsg=0.3, level_shift=0.35)
    assert abs(product(core, 2e-6, 1e-6, 0.0)) < 0.05e-9
    assert abs(product(core, 2e-6, 0.0, -1e-6)) < 0.05e-9
    assert product(core, 2e-6, 1e-6, 1e-6) > 0.4e-6


def test_x2_sits_one_level_shift_below_g6():
    core = ideal_core()
    state = core.solve(2e-6, 2e-6, 3e-6, BIAS)
    assert float(state["x2"]) == pytest.approx(1.2 - float(state["vsg6"]) - 0.35, abs=1e-9)


def test_transconductor_follows_its_degeneration_and_boost():
    plain = hb.Transconductor(r_deg=200e3, r_boost=0.0, i_side=2e-6, gain=1.0, g_out=0.0)
    assert float(plain.input_current(0.2)) == pytest.approx(1e-6, rel=1e-6)
    boosted = hb.Transconductor(r_deg=200e3, r_boost=2e3, i_side=2e-6, gain=1.0, g_out=0.0)
    small = float(boosted.input_current(1e-4)) / 1e-4
    assert small == pytest.approx(1 / 202e3, rel=1e-4)
    assert float(boosted.sink(-0.2, 2e-6, 0.5)) < 2e-6


def test_load_and_subtractor_known_answers():
    assert float(hb.Load(300e3, 0.0, 0.0).current(0.15)) == pytest.approx(0.5e-6)
    assert float(hb.Load(300e3, 0.1, 0.0).current(0.15)) == pytest.approx(0.15 / (300e3 * 1.015))
    sub = hb.Subtractor(gain=1.0, curvature=0.0, g_out=1e-9)
    assert float(sub.copy(4e-6, 0.6)) == pytest.approx(4e-6 + 1e-10)


def test_current_sigma_known_answer():
    # 800u/0.8u PMOS in weak inversion at n = 1.25: 2.2 mV/sqrt(640) / (1.25 * 25.85 mV)
    sigma = hb.current_sigma(800e-6, 0.8e-6, 1 / (1.25 * UT), pmos=True)
    expected = np.hypot(2.2e-3 / np.sqrt(640) / (1.25 * UT), 0.0033 / np.sqrt(640))
    assert sigma == pytest.approx(expected, rel=1e-6)


def test_bandwidth_takes_the_slower_input_in_either_order():
    core = ideal_core(0.3)
    gm = hb.Transconductor(200e3, 0.0, 2e-6, 1.0, 0.0)
    macro = lambda a, b: hb.Macro(gm, gm, core, hb.Subtractor(1.0, 0.0, 0.0), hb.Load(300e3, 0.0, 0.0), BIAS,
                                  c_out=1e-12, f_in1=a, f_in2=b)
    assert macro(600e3, 2e6).bandwidth() == pytest.approx(macro(2e6, 600e3).bandwidth(), rel=1e-3)
    assert macro(600e3, 2e6).bandwidth() < macro(2e6, 2e6).bandwidth()


def test_macro_output_has_the_product_sign_and_size():
    core = ideal_core()
    gm = hb.Transconductor(200e3, 0.0, 2e-6, 1.0, 0.0)
    macro = hb.Macro(gm, gm, core, hb.Subtractor(1.0, 0.0, 0.0), hb.Load(300e3, 0.0, 0.0), BIAS)
    assert float(macro.iout(0.2, 0.2)) == pytest.approx(0.5e-6, rel=0.02)
    assert float(macro.iout(-0.2, 0.2)) == pytest.approx(-0.5e-6, rel=0.02)


# ---- measurement parts of the fit ----

def test_corner_frequency_of_a_single_pole():
    f = np.logspace(3, 8, 201)
    h = 1 / np.sqrt(1 + (f / 1e5) ** 2)
    assert fit.corner_frequency(f, h) == pytest.approx(1e5, rel=0.01)
    assert fit.corner_frequency(f, 1 / np.sqrt(1 + (f / 2e5) ** 2)) == pytest.approx(2e5, rel=0.01)


@pytest.mark.parametrize("case", ["dead", "flat", "short", "unordered"])
def test_corner_frequency_refuses_bad_responses(case):
    f = np.logspace(3, 8, 201)
    h = {"dead": np.zeros_like(f), "flat": np.ones_like(f), "short": np.ones(2), "unordered": np.ones_like(f)}[case]
    if case == "short":
        f = f[:2]
    if case == "unordered":
        f = f[::-1]
    with pytest.raises(MeasurementError):
        fit.corner_frequency(f, h)


def test_agreement_is_zero_for_equal_surfaces_and_sees_a_curvature():
    x, y = (v.ravel() for v in np.meshgrid(np.linspace(-1e-6, 1e-6, 9), np.linspace(-1e-6, 1e-6, 9)))
    z = 0.25 * x * y / 1e-6
    bent = z + 10e-9 * (x / 1e-6) ** 2 * (y / 1e-6)
    assert fit.agreement(x, y, z, z, 1e-6, 1e-6)["nl_agree_pct"] == pytest.approx(0.0, abs=1e-9)
    one = fit.agreement(x, y, bent, z, 1e-6, 1e-6)["nl_agree_pct"]
    other = fit.agreement(x, y, z, bent, 1e-6, 1e-6)["nl_agree_pct"]
    assert one == pytest.approx(other, rel=0.05)
    assert 1.0 < one < 2.5


def test_fit_load_known_answer(tmp_path):
    v = 0.25 + 0.025 * np.arange(21)
    current = (v - 0.5) / (300e3 * (1 + 0.02 * (v - 0.5)))
    write_rows(tmp_path / "model_rl.dat", v, current)
    load = fit.fit_load(tmp_path)
    assert load.r0 == pytest.approx(300e3, rel=1e-4)
    assert load.c1 == pytest.approx(0.02, rel=1e-3)


def test_fit_load_refuses_a_dead_load(tmp_path):
    v = 0.25 + 0.025 * np.arange(21)
    write_rows(tmp_path / "model_rl.dat", v, np.zeros_like(v))
    with pytest.raises(MeasurementError):
        fit.fit_load(tmp_path)


def test_fit_subtractor_known_answer_and_partial_grid(tmp_path):
    inputs = 2e-6 + 0.5e-6 * np.arange(9)
    outs = 0.25 + 0.05 * np.arange(11)
    io2, v_out = np.tile(inputs, 11), np.repeat(outs, 9)
    copy = 0.998 * io2 + 2e-9 * (v_out - 0.5)
    write_rows(tmp_path / "model_sub.dat", io2, -copy)
    sub = fit.fit_subtractor(tmp_path)
    assert sub.gain == pytest.approx(0.998, rel=1e-6)
    assert sub.g_out == pytest.approx(2e-9, rel=1e-3)
    write_rows(tmp_path / "model_sub.dat", io2[:50], -copy[:50])
    with pytest.raises(MeasurementError):
        fit.fit_subtractor(tmp_path)


def test_read_core_refuses_a_missing_file_and_a_short_grid(tmp_path):
    with pytest.raises(MeasurementError):
        fit.read_core(tmp_path)
    scale = np.linspace(1e-6, 3e-6, 9)
    write_rows(tmp_path / "model_core_grid.dat", scale, *([np.ones(9)] * 11))
    with pytest.raises(MeasurementError):
        fit.read_core(tmp_path)


# ---- records ----

def test_spectrum_sees_a_single_input_leak_at_the_carrier():
    from model import records

    gm = hb.Transconductor(200e3, 0.0, 2e-6, 1.0, 0.0)
    clean = hb.Macro(gm, gm, ideal_core(), hb.Subtractor(1.0, 0.0, 0.0), hb.Load(300e3, 0.0, 0.0), BIAS)
    leaky = hb.Macro(gm, gm, ideal_core(), hb.Subtractor(1.02, 0.0, 0.0), hb.Load(300e3, 0.0, 0.0), BIAS)
    quiet, loud = records.spectrum(clean), records.spectrum(leaky)
    assert quiet["wanted_peak_na"] == pytest.approx(loud["wanted_peak_na"], rel=0.05)
    assert 150 < quiet["wanted_peak_na"] < 250
    # a 2% copy error leaks 2% of Io2's 1 uA swing, 20 nA, at 100 kHz: -28 dB of full scale
    assert loud["spur_khz"] == pytest.approx(100.0)
    assert loud["spur_dbfs"] == pytest.approx(20 * np.log10(20e-9 / 500e-9), abs=1.5)
    assert quiet["spur_dbfs"] < loud["spur_dbfs"] - 15
