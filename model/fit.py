"""Fit of the model's blocks from their runs at one corner, and the model against the transistors"""
from __future__ import annotations

import json
from pathlib import Path

import numpy as np
from scipy.optimize import least_squares

from meas import MeasurementError, bilinear, wrdata
from model import hornbeam as hb

GRID_STEPS = 9  # the core deck's sweep of each input sink: 1 to 3 uA in 0.25 uA
GRID_START, GRID_STEP = 1e-6, 0.25e-6
PHI = 0.8  # 2 phi_F of the EKV pinch-off (V), held: gamma and vt0 absorb its spread


# ---- reading ----------------------------------------------------------------------------------------


def read_core(folder: Path) -> dict[str, np.ndarray]:
    """The core deck's two sweeps as one data set: divisor, both input sinks, and what was measured."""
    names = ["io1", "io2", "g2", "g6", "bxv", "x1v", "x2v", "d1", "d2", "d3", "d4", "d5", "d6", "d7"]
    scale, grid = wrdata.read(folder / "model_core_grid.dat", names)
    if len(scale) != GRID_STEPS**2:
        raise MeasurementError(f"model_core_grid.dat: {len(scale)} points, planned {GRID_STEPS ** 2}")
    inner = GRID_START + GRID_STEP * np.arange(GRID_STEPS)
    if not np.allclose(scale, np.tile(inner, GRID_STEPS), rtol=1e-6):
        raise MeasurementError("model_core_grid.dat: the inner sweep is not input 1 from 1 to 3 uA")
    i4 = scale
    i6 = np.repeat(inner, GRID_STEPS)
    i2 = np.full_like(i4, 2e-6)

    div_scale, div = wrdata.read(folder / "model_core_div.dat", names)
    if len(div_scale) < 5 or np.ptp(div_scale) < 1e-6:
        raise MeasurementError("model_core_div.dat: the divisor sweep is missing or too short")
    data = {k: np.concatenate([grid[k], div[k]]) for k in names}
    data["i2"] = np.concatenate([i2, div_scale])
    data["i4"] = np.concatenate([i4, np.full_like(div_scale, 2e-6)])
    data["i6"] = np.concatenate([i6, np.full_like(div_scale, 2e-6)])
    # the fixture's sources read the cell's currents as negative
    data["io1"], data["io2"] = -data["io1"], -data["io2"]
    if np.any(data["io1"] <= 0) or np.any(data["io2"] <= 0):
        raise MeasurementError("core deck: an output current is not sourced by the core")
    return data


def read_bias(path: Path, names: list[str]) -> dict[str, float]:
    _, values = wrdata.read(path, names)
    return {k: float(np.mean(v)) for k, v in values.items()}


def corner_frequency(freq: np.ndarray, magnitude: np.ndarray) -> float:
    """-3 dB frequency against the lowest frequency's magnitude, interpolated in log frequency."""
    freq, magnitude = np.asarray(freq, dtype=float), np.asarray(magnitude, dtype=float)
    if len(freq) < 3 or np.any(np.diff(freq) <= 0):
        raise MeasurementError("a frequency response needs three or more rising frequencies")
    if magnitude[0] <= 0:
        raise MeasurementError("a frequency response starts at zero: the path is dead")
    ratio = magnitude / magnitude[0]
    below = np.nonzero(ratio < 1 / np.sqrt(2))[0]
    if len(below) == 0 or below[0] == 0:
        raise MeasurementError("the response never falls 3 dB in the swept range")
    k = below[0]
    lf = np.log10(freq[k - 1 : k + 1])
    r = ratio[k - 1 : k + 1]
    return float(10 ** np.interp(1 / np.sqrt(2), r[::-1], lf[::-1]))


# ---- block fits ----------------------------------------------------------------------------------------


def fit_cascode(data: dict[str, np.ndarray], vcp: float, ut: float) -> hb.Cascode:
    """Each core drain, master and copy, against its current: VCP + vc0 + nc*UT*ln(I/2 uA), by linear least
    squares."""
    currents = np.concatenate([data["i4"], data["i4"], data["i2"], data["i2"], data["i6"], data["i6"],
                               data["i4"] * data["i6"] / data["i2"]])
    drains = np.concatenate([data["d4"], data["d3"], data["d1"], data["d2"], data["d7"], data["d6"], data["d5"]])
    basis = np.column_stack([np.ones_like(currents), ut * np.log(currents / 2e-6)])
    (vc0, nc), *_ = np.linalg.lstsq(basis, drains - vcp, rcond=None)
    return hb.Cascode(float(vc0), float(nc))


def fit_core(data: dict[str, np.ndarray], bias: hb.CoreBias) -> tuple[hb.Core, dict[str, float]]:
    """EKV parameters of the core device from the core's own run: the gate lines, BX and both outputs."""
    cascode = fit_cascode(data, bias.vcp, bias.ut)
    follower = float(np.mean(data["x1v"] - data["bxv"]))
    shift = float(np.mean(data["g6"] - data["x2v"]))
    measured_v = np.concatenate([bias.vdd - data["g2"], bias.vdd - data["g6"], bias.vdd - data["bxv"]])
    product = data["io1"] - data["io2"]

    def build(p):
        device = hb.CoreDevice(vt0=p[0], gamma=p[1], phi=PHI, i_spec=np.exp(p[2]), sigma=p[3])
        return hb.Core(device, cascode, follower, shift)

    def residual(p):
        state = build(p).solve(data["i2"], data["i4"], data["i6"], bias)
        volts = np.concatenate([state["vsg2"], state["vsg6"], state["vsw_x"]]) - measured_v
        amps = np.concatenate([(state["io1"] - state["io2"]) - product,
                               0.1 * ((state["io1"] + state["io2"]) - (data["io1"] + data["io2"]))])
        return np.concatenate([volts / 0.5e-3, amps / 1e-9])

    start = np.array([0.4, 0.25, np.log(50e-6), 0.0])
    found = least_squares(residual, start, bounds=([0.0, 0.02, np.log(1e-6), -0.1], [1.0, 1.0, np.log(5e-3), 0.2]),
                          x_scale=[0.05, 0.05, 0.5, 0.01], max_nfev=400)
    if not found.success:
        raise MeasurementError(f"core fit did not converge: {found.message}")
    core = build(found.x)
    state = core.solve(data["i2"], data["i4"], data["i6"], bias)
    quality = {
        "core_fit_rms_mv": float(np.sqrt(np.mean((np.concatenate([state["vsg2"], state["vsg6"], state["vsw_x"]])
                                                  - measured_v) ** 2)) * 1e3),
        "core_fit_product_rms_na": float(np.sqrt(np.mean(((state["io1"] - state["io2"]) - product) ** 2)) * 1e9),
    }
    return core, quality


def fit_transconductor(folder: Path) -> hb.Transconductor:
    """Gm, the boosted devices' residual and the output copy from the transconductor's own run."""
    _, rdeg = wrdata.read(folder / "model_gm_rdeg.dat", ["rdeg"])
    r_deg = float(rdeg["rdeg"][0])
    vid, transfer = wrdata.read(folder / "model_gm_dc.dat", ["ix"])
    vx, output = wrdata.read(folder / "model_gm_out.dat", ["ix"])
    if len(vid) < 9 or not (vid.min() < -0.2 and vid.max() > 0.2):
        raise MeasurementError("model_gm_dc.dat: the input sweep does not reach full scale both ways")
    sink = transfer["ix"]
    if not np.all(np.diff(sink) > 0):
        raise MeasurementError("model_gm_dc.dat: the transconductor's sink does not rise with its input")

    def residual(p):
        gm = hb.Transconductor(r_deg, p[0], p[1], p[2], 0.0)
        return (gm.sink(vid, 2e-6, 0.5) - sink) / 1e-10

    found = least_squares(residual, [500.0, 2e-6, 1.0], bounds=([0.0, 1.3e-6, 0.8], [2e4, 1e-4, 1.2]),
                          x_scale=[100.0, 1e-6, 0.01], max_nfev=400)
    if not found.success:
        raise MeasurementError(f"transconductor fit did not converge: {found.message}")
    middle = (vx > 0.35) & (vx < 0.65)
    if middle.sum() < 3:
        raise MeasurementError("model_gm_out.dat: too few points around 0.5 V")
    g_out = float(np.polyfit(vx[middle], output["ix"][middle], 1)[0])
    return hb.Transconductor(r_deg, float(found.x[0]), float(found.x[1]), float(found.x[2]), g_out)


def fit_subtractor(folder: Path) -> hb.Subtractor:
    """hb_sub's copy against its input and OUT, by linear least squares; input inner, OUT outer."""
    scale, values = wrdata.read(folder / "model_sub.dat", ["icopy"])
    inputs = 2e-6 + 0.5e-6 * np.arange(9)
    outs = 0.25 + 0.05 * np.arange(11)
    if len(scale) != len(inputs) * len(outs) or not np.allclose(scale, np.tile(inputs, len(outs)), rtol=1e-6):
        raise MeasurementError(f"model_sub.dat: {len(scale)} points, planned {len(inputs)} x {len(outs)}")
    io2 = scale
    v_out = np.repeat(outs, len(inputs))
    copy = -values["icopy"]
    keep = (v_out > 0.3) & (v_out < 0.7)
    basis = np.column_stack([io2, io2 * (io2 - 4e-6) / 4e-6, v_out - 0.5])[keep]
    (gain, bent, g_out), *_ = np.linalg.lstsq(basis, copy[keep], rcond=None)
    if not 0.8 < gain < 1.2:
        raise MeasurementError(f"hb_sub's copy gain {gain:.4g} is not near one")
    return hb.Subtractor(float(gain), float(bent / gain), float(g_out))


def fit_load(folder: Path) -> hb.Load:
    """R_L's resistance and its voltage coefficients, from V/I = r0 + r0 c1 V + r0 c2 V^2."""
    vrl, values = wrdata.read(folder / "model_rl.dat", ["irl"])
    v = vrl - 0.5
    current = values["irl"]
    keep = np.abs(v) > 1e-3
    if keep.sum() < 5 or np.any(current[keep] * v[keep] <= 0):
        raise MeasurementError("model_rl.dat: the load's current does not follow its voltage")
    coef = np.polyfit(v[keep], v[keep] / current[keep], 2)
    r0 = float(coef[2])
    return hb.Load(r0, float(coef[1] / r0), float(coef[0] / r0))


# ---- the model against the transistors ----------------------------------------------------------------


def residual_surface(x, y, z) -> tuple[np.ndarray, np.ndarray]:
    coef = bilinear.fit(x, y, z)
    return z - (coef[0] + coef[1] * x + coef[2] * y + coef[3] * x * y), coef


def agreement(x, y, model_z, transistor_z, xfs: float, yfs: float) -> dict[str, float]:
    """Worst difference of the two nonlinearity surfaces (each against its own bilinear fit), in % of the
    transistors' full scale as the nonlinearity row takes it."""
    dev_t, fs, _ = bilinear.deviation_pct(x, y, transistor_z, xfs, yfs)
    dev_m, _, _ = bilinear.deviation_pct(x, y, model_z, xfs, yfs)
    r_t, _ = residual_surface(x, y, transistor_z)
    r_m, _ = residual_surface(x, y, model_z)
    return {"nl_agree_pct": float(np.max(np.abs(r_m - r_t)) / fs * 100), "dev_model_pct": dev_m,
            "dev_transistor_pct": dev_t}


def fit_and_compare(folder: Path, temp: float, vdd: float) -> dict[str, float]:
    """Fit every block, compose the macro, compare it with the transistors, and save it as model.json."""
    folder = Path(folder)
    fixture = read_bias(folder / "model_core_bias.dat", ["vddv", "byv", "vcpv", "tv", "ixv"])
    if abs(fixture["tv"] - temp) > 0.01 or abs(fixture["vddv"] - vdd) > 1e-3:
        raise MeasurementError("the core deck ran at another temperature or supply than the corner's")
    core_bias = hb.CoreBias(fixture["vddv"], fixture["byv"], fixture["vcpv"], temp)
    core, quality = fit_core(read_core(folder), core_bias)
    gm = fit_transconductor(folder)
    sub = fit_subtractor(folder)
    load = fit_load(folder)

    # small-signal paths of the core
    f1, ac1 = wrdata.read(folder / "model_core_ac1.dat", ["h"])
    f2, ac2 = wrdata.read(folder / "model_core_ac2.dat", ["h"])
    f_in1, f_in2 = corner_frequency(f1, ac1["h"]), corner_frequency(f2, ac2["h"])
    fo, out = wrdata.read(folder / "model_out_ac.dat", ["h"])
    c_out = 1 / (2 * np.pi * load.r0 * corner_frequency(fo, out["h"]))

    # the macro's bias and its nonlinearity sweep
    macro_bias = read_bias(folder / "model_macro_bias.dat", ["byv", "vcpv", "g2v", "x2v", "bxv"])
    _, sweep = wrdata.read(folder / "nonlin.dat", ["iin1", "iin2", "iout"])
    _, ends = wrdata.read(folder / "nonlin_fs.dat", ["xfs", "yfs"])
    macro = hb.Macro(gm, gm, core, sub, load, hb.CoreBias(vdd, macro_bias["byv"], macro_bias["vcpv"], temp),
                     c_out=c_out, f_in1=f_in1, f_in2=f_in2)
    model_iout = macro.iout(sweep["iin1"] * gm.r_deg, sweep["iin2"] * gm.r_deg)
    figures = agreement(sweep["iin1"], sweep["iin2"], model_iout, sweep["iout"], float(ends["xfs"][0]),
                        float(ends["yfs"][0]))

    # fitted parameters and what the model predicts
    quiet = macro.operating(0.0, 0.0)
    mirrors = read_bias(folder / "model_mirror_gm.dat", ["gs", "gg"])
    sigmas = hb.mismatch_sigmas(macro, {"sub": mirrors["gs"], "gm": mirrors["gg"]})
    (folder / "model.json").write_text(json.dumps({"temp": temp, "vdd": vdd, "macro": hb.to_dict(macro),
                                                   "gm_over_i": {"sub": mirrors["gs"], "gm": mirrors["gg"]}}, indent=1))
    figures.update({
        "core_vt0_v": core.device.vt0,
        "core_gamma": core.device.gamma,
        "core_ispec_ua": core.device.i_spec * 1e6,
        "core_sigma_dibl": core.device.sigma,
        "core_slope_n": float(core.device.slope_factor(quiet["vsg2"], vdd - macro.bias.by)),
        "cascode_vc0_v": core.cascode.vc0,
        "cascode_nc": core.cascode.nc,
        **quality,
        "gm_rdeg_kohm": gm.r_deg / 1e3,
        "gm_rboost_pct": gm.r_boost / gm.r_deg * 100,
        "gm_gain": gm.gain,
        "sub_gain": sub.gain,
        "sub_curvature": sub.curvature,
        "rl_kohm": load.r0 / 1e3,
        "rl_c1_per_v": load.c1,
        "g2_error_mv": (float(quiet["vsg2"]) - (vdd - macro_bias["g2v"])) * 1e3,
        "in1_path_khz": f_in1 / 1e3,
        "in2_path_khz": f_in2 / 1e3,
        "out_pole_khz": macro.output_pole() / 1e3,
        "c_out_pf": c_out * 1e12,
        "bw_khz": macro.bandwidth() / 1e3,
        "noise_irms_na": macro.noise_rms() * 1e9,
        "sub_gm_over_i": mirrors["gs"],
        "gm_mirror_gm_over_i": mirrors["gg"],
        "offset_sigma_na": hb.total_sigma(sigmas["offset"]) * 1e9,
        "ft_in1_sigma_na": hb.total_sigma(sigmas["in1"]) * 1e9,
        "ft_in2_sigma_na": hb.total_sigma(sigmas["in2"]) * 1e9,
    })
    return figures
