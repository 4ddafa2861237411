#!/usr/bin/env python3
"""Datasheet plots from the benches' runs at tt: the DC family and the main transient.

Reads the wrdata files that `make main-tt` (`signoff sim ... tran dcfamily --corner tt`) leaves in its run
folders and writes doc/plots/dcfamily.png and doc/plots/tran.png. Each plot's title names its bench and
commit.
A missing or garbled file is an error (exit 1), never an empty plot.
"""
from __future__ import annotations

import subprocess
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from meas import MeasurementError, wrdata  # noqa: E402

RUNS = Path("build/signoff/main-tt/spec/dcfamily/tt")
TRAN = Path("build/signoff/main-tt/spec/tran/tt")
OUT = Path("doc/plots")


def commit() -> str:
    """The tree's commit, marked when the circuits or benches differ from it."""
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True).stdout.strip()
    dirty = subprocess.run(["git", "status", "--porcelain", "--", "cells", "top", "benches", "rtl", "syn"],
                           capture_output=True, text=True).stdout.strip()
    if not head:
        raise MeasurementError("no git commit to name the run by")
    return head + (" with local changes to the circuits or benches" if dirty else "")


def dcfamily(run: Path, out: Path) -> None:
    _, v = wrdata.read(run / "dcfamily.dat", ["iin1", "iin2", "iout"])
    fig, ax = plt.subplots(figsize=(6, 4), dpi=100)
    steps = np.round(v["iin2"] * 1e9 / 125) * 125
    for s in sorted(set(steps)):
        k = steps == s
        ax.plot(v["iin1"][k] * 1e6, v["iout"][k] * 1e9, label=f"Iin2 = {s / 1e3:+.3f} uA")
        ax.plot(v["iin1"][k] * 1e6, v["iin1"][k] * s * 1e-9 / 2e-6 * 1e9, "k:", lw=0.8)
    ax.set_xlabel("Iin1 (uA)")
    ax.set_ylabel("Iout (nA)")
    ax.set_title(f"DC family, schematic, tt (dotted: Iin1*Iin2/Ib)\nbench dcfamily, commit {commit()}", fontsize=8)
    ax.grid(True, alpha=0.3)
    ax.legend(fontsize=7)
    fig.tight_layout()
    fig.savefig(out / "dcfamily.png")


def tran(run: Path, out: Path) -> None:
    t, v = wrdata.read(run / "tran_a.dat", ["v1", "v2", "iout"])
    fig, ax = plt.subplots(2, 1, figsize=(6, 5), dpi=100, sharex=True)
    ax[0].plot(t * 1e3, v["v1"] * 1e3, label="Vid1 (5 kHz triangle)")
    ax[0].plot(t * 1e3, v["v2"] * 1e3, lw=0.4, label="Vid2 (100 kHz sine)")
    ax[0].set_ylabel("mV")
    ax[0].legend(fontsize=7, loc="upper right")
    ax[1].plot(t * 1e3, v["iout"] * 1e9, lw=0.4)
    ax[1].set_ylabel("Iout (nA)")
    ax[1].set_xlabel("time (ms)")
    ax[0].set_title(f"Transient, schematic, tt (gain code trimmed)\nbench tran, commit {commit()}", fontsize=8)
    for a in ax:
        a.grid(True, alpha=0.3)
    fig.tight_layout()
    fig.savefig(out / "tran.png")


def main() -> int:
    OUT.mkdir(parents=True, exist_ok=True)
    try:
        dcfamily(RUNS, OUT)
        tran(TRAN, OUT)
    except MeasurementError as e:
        print(f"error: plots: {e}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
