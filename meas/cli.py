"""Post scripts of the benches: `python3 -m meas.cli KIND` after the bench's deck, in the project's root.

Each reads the deck's wrdata files from $SIGNOFF_DIR (or --dir) and prints its figures as `name = number`.
Exit status 1 with a message when the figure can't be made.
"""
from __future__ import annotations

import argparse
import os
import re
import sys
from pathlib import Path

import numpy as np

from . import MeasurementError, bilinear, gaindelay, loopgain, picks, settle, wrdata
from .wrdata import emit

FS = 500e-9


def _levels(x: np.ndarray, name: str) -> np.ndarray:
    """Distinct values of a swept input, merging those closer than a millionth of the span."""
    span = float(np.ptp(x))
    if span == 0:
        raise MeasurementError(f"{name} is not swept")
    levels = [float(v) for v in np.sort(x)[:1]]
    for v in np.sort(x)[1:]:
        if v - levels[-1] > 1e-6 * span:
            levels.append(float(v))
    return np.array(levels)


def nonlin(d: Path) -> None:
    """nonlin.dat: wrdata of iin1 iin2 iout over the 2-D sweep; nonlin_grid.dat: the planned points on
    each input (n1, n2); nonlin_fs.dat: the planned end currents of the sweep (xfs, yfs)."""
    _, v = wrdata.read(d / "nonlin.dat", ["iin1", "iin2", "iout"])
    _, plan = wrdata.read(d / "nonlin_grid.dat", ["n1", "n2"])
    _, ends = wrdata.read(d / "nonlin_fs.dat", ["xfs", "yfs"])
    n1, n2 = int(round(plan["n1"][0])), int(round(plan["n2"][0]))
    if n1 < 3 or n2 < 3:
        raise MeasurementError(f"nonlin_grid.dat: planned grid {n1} x {n2} is too small")

    # refuse a partial grid
    iin1, iin2 = v["iin1"], v["iin2"]
    if len(iin1) != n1 * n2:
        raise MeasurementError(f"nonlin.dat: {len(iin1)} points, the planned grid has {n1} x {n2} = {n1 * n2}")
    l1, l2 = _levels(iin1, "iin1"), _levels(iin2, "iin2")
    if len(l1) != n1 or len(l2) != n2:
        raise MeasurementError(f"nonlin.dat: {len(l1)} x {len(l2)} distinct inputs, planned {n1} x {n2}")
    k1 = np.argmin(np.abs(iin1[:, None] - l1[None, :]), axis=1)
    k2 = np.argmin(np.abs(iin2[:, None] - l2[None, :]), axis=1)
    if len(set(zip(k1.tolist(), k2.tolist()))) != n1 * n2:
        raise MeasurementError("nonlin.dat: the points do not cover every pair of the two inputs")

    # take the reach from the currents actually swept, both polarities
    reach = []
    for name, x in (("iin1", iin1), ("iin2", iin2)):
        if not (x.min() < 0 < x.max()):
            raise MeasurementError(f"nonlin.dat: {name} does not sweep both polarities")
        reach.append(min(float(x.max()), -float(x.min())))
    for k, planned in enumerate((float(ends["xfs"][0]), float(ends["yfs"][0]))):
        if reach[k] < planned * (1 - 1e-3):
            raise MeasurementError(
                f"nonlin.dat: input {k + 1} reaches {reach[k] * 1e6:.4g} uA of the planned {planned * 1e6:.4g} uA")

    dev, fs, coef = bilinear.deviation_pct(iin1, iin2, v["iout"], 1e-6, 1e-6)
    emit("dev_pct", dev)
    emit("fs_used_na", fs * 1e9)
    emit("reach1_ua", reach[0] * 1e6)
    emit("reach2_ua", reach[1] * 1e6)
    emit("fit_lin1_na", coef[1] * 1e-6 * 1e9)
    emit("fit_lin2_na", coef[2] * 1e-6 * 1e9)


def tran(d: Path) -> None:
    """tran_a.dat and tran_b.dat: the two full transients (sine on input 2, then on input 1), each as
    wrdata of v1 v2 iout; single_a.dat and single_b.dat: 100 kHz on one input, the other at zero."""
    worst = None
    for tag in ("a", "b"):
        t, v = wrdata.read(d / f"tran_{tag}.dat", ["v1", "v2", "iout"])
        err, g, tau = gaindelay.err_pct(t, v["v1"], v["v2"], v["iout"], t_start=50e-6)
        emit(f"err_{tag}_pct", err)
        emit(f"gain_{tag}_ua_v2", g * 1e6)
        emit(f"delay_{tag}_ns", tau * 1e9)
        try:
            gaindelay.check_gain(g)
        except MeasurementError as e:
            raise MeasurementError(f"tran_{tag}.dat: {e}") from None
        worst = err if worst is None else max(worst, err)
    emit("err_pct", worst)
    single = None
    for tag in ("a", "b"):
        t, v = wrdata.read(d / f"single_{tag}.dat", ["iout"])
        keep = t >= 20e-6
        if keep.sum() < 10:
            raise MeasurementError(f"single_{tag}.dat: record too short")
        i = v["iout"][keep]
        dev = float(np.max(np.abs(i - np.mean(i))))
        emit(f"single_{tag}_pk_na", dev * 1e9)
        single = dev if single is None else max(single, dev)
    emit("single_pk_na", single * 1e9)


RAMPS = (("fast", 1e-6), ("slow", 1e-3))
SETTLE_TAIL = 50e-6
# start-up devices: figure name and wrdata column of each drain current
STARTUP_DEVICES = (("bias", "subias"), ("gm1", "sugm1"), ("gm2", "sugm2"))
# Each record runs 1.5 times the specification's 100 us start-up limit past its ramp, so an output that
# never settles reads above the limit.
UNSETTLED_SPAN = 150e-6


def startup(d: Path) -> None:
    """startup_dc.dat: wrdata of the operating point's iexp and pb at the bench's inputs;
    startup_fast.dat and startup_slow.dat: wrdata of iout, vs (VDD), pb and the start-up devices' drain
    currents (STARTUP_DEVICES) from the start of each ramp.
    Each ramp's settling time counts from the end of its ramp, when VDD reaches its final value; an output
    that settled before then reads 0. Each start-up device's peak is its largest current over the record, and
    its idle current the largest over the record's last SETTLE_TAIL; su_NAME_peak_na is the larger peak of
    the two ramps (a slow ramp can start the bias with hardly any kick, a cut path kicks in neither) and
    su_NAME_idle_na the larger idle current."""
    _, dc = wrdata.read(d / "startup_dc.dat", ["iexp", "pb"])
    expected = float(dc["iexp"][0])
    emit("expected_na", expected * 1e9)
    emit("pb_op_v", float(dc["pb"][0]))

    # refuse a dead or wrong-signed expected product
    if not 0.5 * FS <= expected <= 1.5 * FS:
        raise MeasurementError(
            f"startup_dc.dat: expected product {expected * 1e9:.4g} nA is not within 50% of {FS * 1e9:.0f} nA")

    worst = None
    peaks = {name: [] for name, _ in STARTUP_DEVICES}
    idles = {name: [] for name, _ in STARTUP_DEVICES}
    for tag, ramp in RAMPS:
        t, v = wrdata.read(d / f"startup_{tag}.dat", ["iout", "vs", "pb", *(col for _, col in STARTUP_DEVICES)])

        # confirm the supply ramp that was run
        vs = v["vs"]
        if vs[0] > 0.05 * vs[-1]:
            raise MeasurementError(f"startup_{tag}.dat: VDD starts at {vs[0]:.3g} V, not from 0")
        up = np.nonzero(vs >= 0.99 * vs[-1])[0][0]
        if abs(t[up] - 0.99 * ramp) > 0.1 * ramp:
            raise MeasurementError(
                f"startup_{tag}.dat: VDD reaches 99% at {t[up] * 1e6:.4g} us, planned ramp {ramp * 1e6:.4g} us")
        span = t[-1] - ramp
        if span < 0.99 * UNSETTLED_SPAN:
            raise MeasurementError(
                f"startup_{tag}.dat: record ends {span * 1e6:.4g} us after the ramp, "
                f"less than {UNSETTLED_SPAN * 1e6:.4g} us")

        # an output that never settles to the expected product reads as the record's span after the ramp
        try:
            ts, final = settle.settle_time(t, v["iout"], tol=0.02 * FS, t0=ramp,
                                           tail=SETTLE_TAIL / (t[-1] - t[0]), expected=expected, rel=0.1)
            emit(f"settled_{tag}", 1)
        except MeasurementError as e:
            print(f"startup_{tag}.dat: not settled within the record ({e}); "
                  f"its settling time is more than the {span * 1e6:.4g} us recorded after the ramp")
            ts, final = span, float(v["iout"][-1])
            emit(f"settled_{tag}", 0)
        emit(f"settle_{tag}_us", ts * 1e6)
        emit(f"settle_vdd_{tag}_v", float(np.interp(ts + ramp, t, vs)))
        emit(f"final_{tag}_na", final * 1e9)
        emit(f"pb_{tag}_v", float(v["pb"][-1]))
        worst = ts if worst is None else max(worst, ts)

        # start-up devices: the kick, and what is left once settled
        tail = t >= t[-1] - SETTLE_TAIL
        for name, col in STARTUP_DEVICES:
            current = np.abs(v[col])
            peak, idle = float(current.max()), float(current[tail].max())
            emit(f"su_{name}_peak_{tag}_na", peak * 1e9)
            emit(f"su_{name}_idle_{tag}_na", idle * 1e9)
            peaks[name].append(peak)
            idles[name].append(idle)
    emit("settle_us", worst * 1e6)
    for name, _ in STARTUP_DEVICES:
        emit(f"su_{name}_peak_na", max(peaks[name]) * 1e9)
        emit(f"su_{name}_idle_na", max(idles[name]) * 1e9)


def loop(d: Path) -> None:
    """loopstates_LOOP: wrdata of the number of states planned for LOOP (a name that ends in a letter);
    loopv_LOOPk and loopi_LOOPk (k = 1 to that number): wrdata of the probe node's voltage and the series
    source's current (complex), from the voltage-injection and the current-injection run of each state.
    A state without a unity crossing is listed and fails the figure pm_deg; the others are still printed."""
    plans = sorted(d.glob("loopstates_*"))
    if not plans:
        raise MeasurementError(f"{d}: no loopstates_* files")
    names = []
    for plan in plans:
        loop_name = plan.name[len("loopstates_"):]
        if not re.fullmatch(r"[a-z][a-z0-9]*[a-z]|[a-z]", loop_name):
            raise MeasurementError(f"{plan.name}: a loop's name must be lower case and end in a letter")
        _, n = wrdata.read(plan, ["n"])
        count = int(round(n["n"][0]))
        if count < 1:
            raise MeasurementError(f"{plan.name}: no states planned")
        names += [f"{loop_name}{k}" for k in range(1, count + 1)]

    # refuse a missing or an unplanned state
    for name in names:
        for kind in ("loopv", "loopi"):
            if not (d / f"{kind}_{name}").is_file():
                raise MeasurementError(f"{kind}_{name}: planned state missing (did its run fail?)")
    extra = {p.name.split("_", 1)[1] for p in [*d.glob("loopv_*"), *d.glob("loopi_*")]} - set(names)
    if extra:
        raise MeasurementError(f"unplanned states: {', '.join(sorted(extra))}")

    worst, lost = None, []
    for name in names:
        f, v = wrdata.read(d / f"loopv_{name}", ["v", "i"], complex_values=True)
        f2, c = wrdata.read(d / f"loopi_{name}", ["v", "i"], complex_values=True)
        if len(f2) != len(f) or not np.allclose(f, f2):
            raise MeasurementError(f"loopi_{name}: frequencies differ from loopv_{name}")
        t = loopgain.tian(v["v"], v["i"], c["v"], c["i"])
        if abs(t[0]) > 0:
            emit(f"t0_{name}_db", 20 * np.log10(abs(t[0])))
        try:
            pm, fc = loopgain.phase_margin(f, t)
        except MeasurementError as e:
            lost.append(f"{name}: {e}")
            continue
        emit(f"pm_{name}_deg", pm)
        emit(f"fc_{name}_khz", fc / 1e3)
        worst = pm if worst is None else min(worst, pm)

    # report every loop without a margin; no worst is printed then
    if lost:
        raise MeasurementError("no phase margin for " + "; ".join(lost))
    emit("pm_deg", worst)


KINDS = {"nonlin": nonlin, "tran": tran, "startup": startup, "loop": loop,
         "bw": picks.bw, "feedthru": picks.feedthru, "power": picks.power, "noise": picks.noise,
         "testmode": picks.testmode, "quadrants": picks.quadrants, "dac": picks.dac}


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(description=__doc__)
    ap.add_argument("kind", choices=sorted(KINDS))
    ap.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"))
    args = ap.parse_args(argv)
    if not args.dir:
        print("error: no run folder: set SIGNOFF_DIR or give --dir", file=sys.stderr)
        return 1
    try:
        KINDS[args.kind](Path(args.dir))
    except MeasurementError as e:
        print(f"error: {args.kind}: {e}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
