#!/usr/bin/env python3
"""Datasheet plots from the benches' runs at tt

Reads what `make main-tt` leaves in its run folders and writes doc/plots/: the DC family, the main
transient, the bandwidth, the nonlinearity surface (transistors and model) and the noise density (model).
Each title names its bench, its source (model, or the macro with hb_core and hb_sub extracted) and the commit.
A missing or garbled file is an error (exit 1), never an empty plot.
"""
from __future__ import annotations

import json
import subprocess
import sys
from pathlib import Path

import matplotlib
import matplotlib.ticker

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from meas import MeasurementError, wrdata  # noqa: E402

from model import hornbeam as hb  # noqa: E402
from model.fit import residual_surface  # noqa: E402

MAIN = Path("build/signoff/main-tt/spec")
RUNS = MAIN / "dcfamily/tt"
TRAN = MAIN / "tran/tt"
OUT = Path("doc/plots")
SOURCE = "hb_core and hb_sub extracted, other blocks schematic"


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
    ax.set_title(f"DC family, tt, {SOURCE} (dotted: Iin1*Iin2/Ib)\nbench dcfamily, commit {commit()}", fontsize=8)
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
    ax[0].set_title(f"Transient, tt, {SOURCE} (gain code trimmed)\nbench tran, commit {commit()}", fontsize=8)
    for a in ax:
        a.grid(True, alpha=0.3)
    fig.tight_layout()
    fig.savefig(out / "tran.png")


def bandwidth(run: Path, out: Path) -> None:
    fig, ax = plt.subplots(figsize=(6, 4), dpi=100)
    labels = {1: "AC on input 1, input 2 at +FS", 2: "AC on input 1, input 2 at -FS",
              3: "AC on input 2, input 1 at +FS", 4: "AC on input 2, input 1 at -FS"}
    for case, label in labels.items():
        f, v = wrdata.read(run / f"bw_curve{case}", ["hn"])
        ax.semilogx(f, 20 * np.log10(v["hn"]), label=label)
    ax.axhline(-3, color="k", lw=0.6, ls=":")
    ax.axvline(300e3, color="r", lw=0.6, ls=":", label="300 kHz")
    ax.set_xlim(1e3, 1e7)
    ax.set_ylim(-20, 3)
    ax.set_xlabel("frequency (Hz)")
    ax.set_ylabel("Iout against 1 kHz (dB)")
    ax.set_title(f"Product bandwidth, tt, {SOURCE}\nbench bw, commit {commit()}", fontsize=8)
    ax.grid(True, which="both", alpha=0.3)
    ax.legend(fontsize=7)
    fig.tight_layout()
    fig.savefig(out / "bandwidth.png")


def nonlinearity(run: Path, model_json: Path, out: Path) -> None:
    _, v = wrdata.read(run / "nonlin.dat", ["iin1", "iin2", "iout"])
    resid, _ = residual_surface(v["iin1"], v["iin2"], v["iout"])
    macro = hb.from_dict(json.loads(model_json.read_text())["macro"])
    grid = np.linspace(-1e-6, 1e-6, 41)
    g1, g2 = np.meshgrid(grid, grid)
    model_iout = macro.iout(g1.ravel() * macro.gm1.r_deg, g2.ravel() * macro.gm2.r_deg)
    model_resid, _ = residual_surface(g1.ravel(), g2.ravel(), model_iout)
    fig, ax = plt.subplots(1, 2, figsize=(8, 3.6), dpi=100)
    n = int(round(np.sqrt(len(resid))))
    order = np.lexsort((v["iin1"], v["iin2"]))
    panels = ((ax[0], resid[order].reshape(n, n), f"transistors, {n} x {n} (bench nonlin)"),
              (ax[1], model_resid.reshape(41, 41), "model, 41 x 41 (bench model)"))
    span = max(np.abs(resid).max(), np.abs(model_resid).max()) * 1e9
    for axis, surface, title in panels:
        image = axis.imshow(surface * 1e9, origin="lower", extent=(-1, 1, -1, 1), cmap="RdBu_r", vmin=-span,
                            vmax=span)
        axis.set_xlabel("Iin1 (uA)")
        axis.set_ylabel("Iin2 (uA)")
        axis.set_title(title, fontsize=8)
    fig.colorbar(image, ax=ax, label="residual from the bilinear fit (nA)")
    fig.suptitle(f"Nonlinearity, tt, {SOURCE}, commit {commit()}", fontsize=8)
    fig.savefig(out / "nonlinearity.png")


def noise(model_json: Path, out: Path) -> None:
    macro = hb.from_dict(json.loads(model_json.read_text())["macro"])
    f = np.logspace(3, 6, 200)
    shape = 1 / (1 + (f / macro.output_pole()) ** 2)
    fig, ax = plt.subplots(figsize=(6, 4), dpi=100)
    for vid, label in ((0.0, "(0, 0)"), (macro.full_scale_vid(1), "(+FS, +FS)")):
        density = macro.noise_density(vid, vid if vid else 0.0)
        ax.loglog(f, np.sqrt(density * shape) * 1e12, label=f"inputs at {label}")
    ax.yaxis.set_major_formatter(matplotlib.ticker.ScalarFormatter())
    ax.yaxis.set_minor_formatter(matplotlib.ticker.NullFormatter())
    ax.set_yticks([1, 1.5, 2, 3, 4])
    ax.set_xlabel("frequency (Hz)")
    ax.set_ylabel("output current noise (pA/rtHz)")
    ax.set_title(f"Output noise density, tt, model (white terms, no flicker)\nbench model, commit {commit()}",
                 fontsize=8)
    ax.grid(True, which="both", alpha=0.3)
    ax.legend(fontsize=7)
    fig.tight_layout()
    fig.savefig(out / "noise.png")


def main() -> int:
    OUT.mkdir(parents=True, exist_ok=True)
    try:
        dcfamily(RUNS, OUT)
        tran(TRAN, OUT)
        bandwidth(MAIN / "bw/tt", OUT)
        model_json = MAIN / "model/tt/model.json"
        if not model_json.is_file():
            raise MeasurementError(f"{model_json}: no such file (did the model bench run?)")
        nonlinearity(MAIN / "nonlin/tt", model_json, OUT)
        noise(model_json, OUT)
    except MeasurementError as e:
        print(f"error: plots: {e}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
