"""Post scripts of the benches: `python3 -m meas.cli KIND` after the bench's deck, in the project's root.

Each reads the deck's wrdata files from $SIGNOFF_DIR (or --dir) and prints its figures as `name = number`.
Exit status 1 with a message when the figure can't be made.
"""
from __future__ import annotations

import argparse
import os
import sys
from pathlib import Path

import numpy as np

from . import MeasurementError, bilinear, gaindelay, loopgain, settle, wrdata
from .wrdata import emit

FS = 500e-9


def nonlin(d: Path) -> None:
    """nonlin.dat: wrdata of iin1 iin2 iout over the 2-D sweep; nonlin_fs.dat: the sweep's full-scale currents."""
    _, v = wrdata.read(d / "nonlin.dat", ["iin1", "iin2", "iout"])
    _, fsv = wrdata.read(d / "nonlin_fs.dat", ["xfs", "yfs"])
    dev, fs, coef = bilinear.deviation_pct(v["iin1"], v["iin2"], v["iout"], 1e-6, 1e-6)
    emit("dev_pct", dev)
    emit("fs_used_na", fs * 1e9)
    emit("reach1_ua", float(fsv["xfs"][0]) * 1e6)
    emit("reach2_ua", float(fsv["yfs"][0]) * 1e6)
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


def startup(d: Path) -> None:
    """startup.dat: wrdata of iout from the start of the supply ramp (t = 0)."""
    t, v = wrdata.read(d / "startup.dat", ["iout"])
    ts, final = settle.settle_time(t, v["iout"], tol=0.02 * FS, t0=0.0)
    emit("settle_us", ts * 1e6)
    emit("final_na", final * 1e9)


def loop(d: Path) -> None:
    """loopv_NAME and loopi_NAME: wrdata of the probe node's voltage and the series source's current
    (complex), from the voltage-injection and the current-injection run of each loop and input state."""
    files = sorted(d.glob("loopv_*"))
    if not files:
        raise MeasurementError(f"{d}: no loopv_* files")
    worst = None
    for path in files:
        name = path.name[len("loopv_"):]
        f, v = wrdata.read(path, ["v", "i"], complex_values=True)
        f2, c = wrdata.read(d / f"loopi_{name}", ["v", "i"], complex_values=True)
        if len(f2) != len(f) or not np.allclose(f, f2):
            raise MeasurementError(f"loopi_{name}: frequencies differ from loopv_{name}")
        t = loopgain.tian(v["v"], v["i"], c["v"], c["i"])
        pm, fc = loopgain.phase_margin(f, t)
        emit(f"pm_{name}_deg", pm)
        emit(f"fc_{name}_khz", fc / 1e3)
        worst = pm if worst is None else min(worst, pm)
    emit("pm_deg", worst)


KINDS = {"nonlin": nonlin, "tran": tran, "startup": startup, "loop": loop}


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
