"""Worst cases of the case benches."""
from __future__ import annotations

from pathlib import Path

import numpy as np

from . import MeasurementError, wrdata
from .wrdata import emit

FS = 500e-9


def read_case(path: Path, number: int, names: list[str]) -> dict[str, float]:
    """One case written as a single wrdata row whose scale is the case's number."""
    scale, values = wrdata.read(path, names)
    if len(scale) != 1:
        raise MeasurementError(f"{path.name}: {len(scale)} rows, expected one")
    if scale[0] != number:
        raise MeasurementError(f"{path.name}: holds case {scale[0]:g}, expected case {number}")
    return {name: float(values[name][0]) for name in names}


def read_path(path: Path, names: list[str], points: np.ndarray) -> dict[str, np.ndarray]:
    """A walk of the inputs written by wrdata over the path node; refuse a walk that stopped or strayed."""
    scale, values = wrdata.read(path, names)
    if len(scale) != len(points):
        raise MeasurementError(f"{path.name}: the input path stopped after {len(scale)} of {len(points)} points")
    if not np.allclose(scale, points, rtol=0, atol=1e-6):
        raise MeasurementError(f"{path.name}: path points {scale.tolist()}, planned {points.tolist()}")
    return values


def bw(d: Path) -> None:
    """bw_load: the load's -3 dB frequency f3 and phase dp at 100 kHz (against 1 kHz), driven by a current at
    OUT; bw_case1 to bw_case4: the same for the chain, AC on input 1 with input 2 at +Vfs and -Vfs, then AC on
    input 2 with input 1 at +Vfs and -Vfs. The lowest -3 dB frequency of the four cases is the figure."""
    load = read_case(d / "bw_load", 0, ["f3", "dp"])
    if load["f3"] <= 0:
        raise MeasurementError(f"bw_load: -3 dB frequency {load['f3']:g} Hz")
    emit("load_f3db_khz", load["f3"] / 1e3)
    emit("load_phase100k_deg", load["dp"])

    worst = None
    for c in range(1, 5):
        case = read_case(d / f"bw_case{c}", c, ["f3", "dp"])
        if case["f3"] <= 0:
            raise MeasurementError(f"bw_case{c}: -3 dB frequency {case['f3']:g} Hz")
        emit(f"f3db_khz_case{c}", case["f3"] / 1e3)
        emit(f"phase100k_deg_case{c}", case["dp"])
        emit(f"inner_phase100k_deg_case{c}", case["dp"] - load["dp"])
        worst = case["f3"] if worst is None else min(worst, case["f3"])
    emit("f3db_khz", worst / 1e3)


FEEDTHRU_PATH = np.arange(9.0)


def feedthru(d: Path) -> None:
    """feedthru.dat: wrdata of iout along the walk (0,0) (+,0) (0,0) (-,0) (0,0) (0,+) (0,0) (0,-) (0,0), one
    point per step of the path node. The figure is the largest single-input output; each input's odd term is
    half the difference of its two full-scale outputs, signed."""
    iout = read_path(d / "feedthru.dat", ["iout"], FEEDTHRU_PATH)["iout"]
    in1_pos, in1_neg, in2_pos, in2_neg = (abs(iout[k]) * 1e9 for k in (1, 3, 5, 7))
    zeros = iout[0::2]
    emit("in1_pos_na", in1_pos)
    emit("in1_neg_na", in1_neg)
    emit("in2_pos_na", in2_pos)
    emit("in2_neg_na", in2_neg)
    emit("zero_spread_na", float(zeros.max() - zeros.min()) * 1e9)
    emit("max_na", max(in1_pos, in1_neg, in2_pos, in2_neg))

    # signed odd terms, whose spread over the mismatch samples is each input's random part
    in1_term, in2_term = odd_terms(iout)
    emit("in1_term_na", in1_term)
    emit("in2_term_na", in2_term)


def odd_terms(iout: np.ndarray) -> tuple[float, float]:
    """Each input's odd term along the feedthrough walk, in nA: half the difference of its two full-scale
    outputs, signed."""
    return (iout[1] - iout[3]) / 2 * 1e9, (iout[5] - iout[7]) / 2 * 1e9


def power(d: Path) -> None:
    """power_case1 (inputs at zero) and power_case2 (both at +Vfs): the supply current iavg averaged over the
    record's last 10 us (negative while VDD sources it) and the supply vsup. The larger power is the figure."""
    worst = None
    for c in (1, 2):
        case = read_case(d / f"power_case{c}", c, ["iavg", "vsup"])
        if case["vsup"] <= 0:
            raise MeasurementError(f"power_case{c}: supply {case['vsup']:g} V")
        if case["iavg"] >= 0:
            raise MeasurementError(f"power_case{c}: VDD sinks {case['iavg']:g} A instead of sourcing it")
        uw = -case["iavg"] * case["vsup"] * 1e6
        emit(f"uw_case{c}", uw)
        worst = uw if worst is None else max(worst, uw)
    emit("uw", worst)


def noise(d: Path) -> None:
    """noise_case1 (inputs at zero) and noise_case2 (both at +Vfs): the output's integrated noise voltage
    onoise (V rms) and the load's resistance rl. The larger output current is the figure."""
    worst = None
    for c in (1, 2):
        case = read_case(d / f"noise_case{c}", c, ["onoise", "rl"])
        if case["rl"] <= 0:
            raise MeasurementError(f"noise_case{c}: load resistance {case['rl']:g} ohm")
        if case["onoise"] <= 0:
            raise MeasurementError(f"noise_case{c}: integrated noise {case['onoise']:g} V rms")
        irms = case["onoise"] / case["rl"] * 1e9
        emit(f"irms_na_case{c}", irms)
        worst = irms if worst is None else max(worst, irms)
    emit("irms_na", worst)


# (name, sign of s1*s2) of the steps after ZERO, in the sequencer's order
TEST_STEPS = (("pp", 1), ("pn", -1), ("np", -1), ("nn", 1))


def testmode(d: Path) -> None:
    """testmode.dat: wrdata of the output read before each next TCK edge, over the step number: 0 is ZERO,
    then 1 to 4 the steps of TEST_STEPS. Each step's error is taken against 500 nA with its sign, after the
    ZERO reading is removed; the largest is the figure."""
    iread = read_path(d / "testmode.dat", ["iread"], np.arange(5.0))["iread"]
    zero = iread[0]
    emit("zero_na", zero * 1e9)
    errors = []
    for k, (name, sign) in enumerate(TEST_STEPS, 1):
        err = abs(iread[k] - zero - sign * FS) / FS * 100
        emit(f"err_{name}_pct", err)
        errors.append(err)
    emit("err_pct", max(errors))


QUADRANT_PATH = np.arange(0.0, 3.01, 0.5)
# (name, sign of the product, index on the path) of the corners, in the path's order
QUADRANTS = (("pp", 1, 0), ("np", -1, 2), ("nn", 1, 4), ("pn", -1, 6))


def quadrants(d: Path) -> None:
    """quadrants.dat: wrdata along the walk (+,+) (-,+) (-,-) (+,-) with a point halfway between, over the path
    node (0 to 3 in steps of 0.5): iout, OUT's voltage vout, hb_sub's output cascode's VDS vdsn and the core's
    two Io1 cascodes' VSD vsdp and vsdq. The worst error against 500 nA with its sign is the figure; the
    headroom is the least over the whole path."""
    v = read_path(d / "quadrants.dat", ["iout", "vout", "vdsn", "vsdp", "vsdq"], QUADRANT_PATH)
    errors = []
    for name, sign, k in QUADRANTS:
        emit(f"{name}_na", v["iout"][k] * 1e9)
        errors.append(abs(v["iout"][k] - sign * FS) / FS * 100)
    emit("err_pct", max(errors))
    emit("out_min_v", float(v["vout"].min()))
    emit("out_max_v", float(v["vout"].max()))
    emit("vds_out_casc_min_v", float(v["vdsn"].min()))
    emit("vsd_io1_casc_min_v", float(min(v["vsdp"].min(), v["vsdq"].min())))


DAC_CODES = (32, 0, 63)


def dac(d: Path) -> None:
    """dac.dat: wrdata of hb_bias's IB2 sink (ib2) and the reference at its pin (iref) over the gain codes 32, 0
    and 63, one row a code with the code as scale. K follows 1/Ib_m, so K at code G against code 32 is
    r(32)/r(G) with r = IB2/IREF: k_up_pct at code 0 and k_down_pct (the fall, as a positive number) at code 63."""
    codes, v = wrdata.read(d / "dac.dat", ["ib2", "iref"])
    seen = sorted(int(round(c)) for c in codes)
    if seen != sorted(DAC_CODES) or not np.allclose(codes, np.round(codes), rtol=0, atol=1e-9):
        raise MeasurementError(f"dac.dat: codes {codes.tolist()}, expected each of {list(DAC_CODES)} once")

    # refuse a dead or wrong-signed output or reference
    r = {}
    for c, ib2, iref in zip(codes, v["ib2"], v["iref"]):
        if iref <= 0:
            raise MeasurementError(f"dac.dat: IREF at its pin is {iref:g} A at code {c:g}")
        if ib2 < 0.1 * iref:
            raise MeasurementError(f"dac.dat: IB2 sinks {ib2:g} A at code {c:g}, under a tenth of IREF ({iref:g} A)")
        r[int(round(c))] = ib2 / iref
    emit("r_g32", r[32])
    emit("k_up_pct", (r[32] / r[0] - 1) * 100)
    emit("k_down_pct", (1 - r[32] / r[63]) * 100)
