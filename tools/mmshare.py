"""Mismatch shares of the feedthrough's odd terms"""
from __future__ import annotations

import argparse
import os
import re
import shutil
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from meas import MeasurementError  # noqa: E402
from meas.picks import FEEDTHRU_PATH, odd_terms, read_path  # noqa: E402
from tools import spicerun  # noqa: E402
from tools.loopcut import logical_lines  # noqa: E402

# cap_cmim takes no mm_ok from its instance, and a capacitor moves no DC term
MISMATCHED = {"sg13_lv_nmos", "sg13_lv_pmos", "rppd", "rhigh", "rsil"}
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
CORE_DRAINS = {f"d{k}" for k in range(1, 8)}


def number(text: str) -> float:
    """A SPICE number with its scale suffix (10u, 0.8u, 1meg)."""
    m = re.fullmatch(r"([-+0-9.eE]+?)(meg|[fpnumkg])?[a-z]*", text.strip().lower())
    if not m:
        raise ValueError(f"not a number: {text!r}")
    return float(m[1]) * SCALE.get(m[2] or "", 1.0)


class Device:
    """One X line: name, nodes, model and parameters."""

    def __init__(self, line: str):
        words = line.split()
        bare = [k for k, w in enumerate(words) if "=" not in w]
        self.name = words[0]
        self.model = words[bare[-1]]
        self.nodes = words[1:bare[-1]]
        self.params = dict(w.split("=", 1) for w in words[bare[-1] + 1:])

    def size(self, key: str) -> float:
        return number(self.params[key]) if key in self.params else 0.0


# The groups: (top instance, device) -> carries its mismatch draw
def in_sub_pair(inst: str, dev: Device) -> bool:
    return inst == "Xsub" and dev.model == "sg13_lv_nmos" and abs(dev.size("l") - 10e-6) < 1e-9


def in_core_loop(inst: str, dev: Device) -> bool:
    return inst == "Xcore" and abs(dev.size("w") - 800e-6) < 1e-9 and bool(CORE_DRAINS & set(dev.nodes))


def in_core_followers(inst: str, dev: Device) -> bool:
    # Mf2, Mf6 (gates on IB2 and X2) and the pull-ups Mu2, Mu6 (diodes from VDD to G2 and G6)
    if inst != "Xcore" or dev.model != "sg13_lv_pmos":
        return False
    d, g, s = dev.nodes[:3]
    return g in ("IB2", "X2") and "VSS" in (d, s) or g in ("g2", "g6") and g in (d, s) and "VDD" in (d, s)


def in_gm_mirror(inst: str, dev: Device) -> bool:
    # the shunts M3, M4, the copy M5 and M5's dummy M6
    return inst.startswith("Xgm") and dev.name.upper() in ("XM3", "XM4", "XM5", "XM6")


def in_gm_folds(inst: str, dev: Device) -> bool:
    # the fold sinks MNF1, MNF2, their diode MNB and its source MPU (Ib/8 each)
    return inst.startswith("Xgm") and dev.name.upper() in ("XMNF1", "XMNF2", "XMNB", "XMPU")


def in_gm_tails(inst: str, dev: Device) -> bool:
    # the tail diode MPD1-4 and the two branches' copies MPA1-5, MPB1-5
    return inst.startswith("Xgm") and re.fullmatch(r"XMP[DAB]\d", dev.name.upper()) is not None


def in_gm_rest(inst: str, dev: Device) -> bool:
    return inst.startswith("Xgm") and not in_gm_mirror(inst, dev)


def in_rest(inst: str, dev: Device) -> bool:
    return not (in_sub_pair(inst, dev) or in_core_loop(inst, dev) or inst.startswith("Xgm") or inst == "Xbias")


# PARTS split every draw of the macro; the others look inside a part
PARTS = {
    "sub_pair": in_sub_pair,
    "core_loop": in_core_loop,
    "gm_mirrors": in_gm_mirror,
    "gm_rest": in_gm_rest,
    "bias": lambda inst, dev: inst == "Xbias",
    "rest": in_rest,
}
GROUPS = {
    "all": lambda inst, dev: True,
    "none": lambda inst, dev: False,
    **PARTS,
    "sub_rest": lambda inst, dev: inst == "Xsub" and not in_sub_pair(inst, dev),
    "core_followers": in_core_followers,
    "core_rest": lambda inst, dev: inst == "Xcore" and not in_core_loop(inst, dev)
    and not in_core_followers(inst, dev),
    "gm1_mirror": lambda inst, dev: inst == "Xgm1" and in_gm_mirror(inst, dev),
    "gm2_mirror": lambda inst, dev: inst == "Xgm2" and in_gm_mirror(inst, dev),
    "gm1_rest": lambda inst, dev: inst == "Xgm1" and not in_gm_mirror(inst, dev),
    "gm2_rest": lambda inst, dev: inst == "Xgm2" and not in_gm_mirror(inst, dev),
    "gm_folds": in_gm_folds,
    "gm_tails": in_gm_tails,
    "gm_other": lambda inst, dev: in_gm_rest(inst, dev) and not in_gm_folds(inst, dev) and not in_gm_tails(inst, dev),
}


def subckts(lines: list[str]) -> dict[str, tuple[int, int]]:
    """Each .subckt's name and its line span (header, .ends)."""
    spans, start, name = {}, None, None
    for k, line in enumerate(lines):
        low = line.lower()
        if low.startswith(".subckt"):
            start, name = k, line.split()[1]
        elif low.startswith(".ends") and start is not None:
            spans[name] = (start, k)
            start = None
    return spans


def rewrite(lines: list[str], keep) -> list[str]:
    """The deck with every cell under `hornbeam` copied for its own instance, and mm_ok=0 on each device whose
    (top instance, device) keep refuses; devices outside the macro's cells (R_L, the standard cells) lose
    their draw as well, unless keep takes everything."""
    spans = subckts(lines)
    if "hornbeam" not in spans:
        raise MeasurementError("the deck holds no .subckt hornbeam")
    top0, top1 = spans["hornbeam"]
    out = list(lines)

    # devices of the standard cells and any cell not copied below count as the top's own ("")
    for name, (c0, c1) in spans.items():
        for k in range(c0 + 1, c1):
            if name != "hornbeam" and out[k].upper().startswith("X"):
                dev = Device(out[k])
                if dev.model in MISMATCHED and not keep("", dev):
                    out[k] += " mm_ok=0"

    # one copy of each macro cell for each of its instances
    copies: list[str] = []
    for k in range(top0 + 1, top1):
        if not out[k].upper().startswith("X"):
            continue
        inst = Device(out[k])
        if inst.model in MISMATCHED:
            if not keep(inst.name, inst):
                out[k] += " mm_ok=0"
            continue
        if inst.model not in spans or inst.model == "hb_seq":
            continue
        c0, c1 = spans[inst.model]
        copy_name = f"{inst.model}__{inst.name}"
        copies.append(re.sub(rf"^(\.subckt\s+){re.escape(inst.model)}\b", rf"\g<1>{copy_name}", lines[c0],
                             flags=re.I))
        for line in lines[c0 + 1:c1]:
            if line.upper().startswith("X"):
                dev = Device(line)
                if dev.model in MISMATCHED and not keep(inst.name, dev):
                    line += " mm_ok=0"
            copies.append(line)
        copies.append(f".ends {copy_name}")
        out[k] = re.sub(rf"\s{re.escape(inst.model)}(\s|$)", f" {copy_name}\\1", out[k], count=1)
    return out[:top0] + copies + out[top0:]


PATCHED = ("sg13g2_moslv_mod_mismatch.lib", "resistors_mod_mismatch.lib")
SWITCH = re.compile(r"(a?gauss)\(([^,]+),([^,]+),\s*\(mm_ok != 1 \? 0 : 1\)\)")


def patch_kit(models: Path, dest: Path) -> None:
    """A run-time copy of the kit's model folder in which mm_ok=0 multiplies a device's draw by zero. The kit
    passes a zero sigma instead, and ngspice then draws no number, which shifts every later device onto
    another draw; here each device keeps its own."""
    dest.mkdir(parents=True, exist_ok=True)
    for f in models.iterdir():
        target = dest / f.name
        if f.name in PATCHED:
            text, count = SWITCH.subn(r"(\2 + (\1(\2,\3, 1) - (\2))*(mm_ok != 1 ? 0 : 1))", f.read_text())
            if not count:
                raise MeasurementError(f"{f}: no mm_ok switch found to patch")
            target.write_text(text)
        elif not target.exists():
            target.symlink_to(f)


def swap_cell(cells: str, netlist: str) -> str:
    """The run's cell netlists with one .subckt replaced by the one in netlist (a changed schematic)."""
    new = logical_lines(netlist)
    spans = subckts(new)
    if len(spans) != 1:
        raise MeasurementError(f"the swapped netlist holds {len(spans)} subckts, expected one")
    (name, (n0, n1)), = spans.items()
    old = logical_lines(cells)
    old_spans = subckts(old)
    if name not in old_spans:
        raise MeasurementError(f"the run's cells hold no .subckt {name}")
    o0, o1 = old_spans[name]
    return "\n".join(old[:o0] + new[n0:n1 + 1] + old[o1 + 1:]) + "\n"


def variant(sample: Path, group: str, dest: Path, spiceinit: Path, kit: Path, swaps: list[str]) -> Path:
    """A sample's run folder copied with one group's mismatch only; the cells are pulled into the deck, and
    the sign-off's ngspice start-up file (kit models, options) goes beside it."""
    deck = (sample / "run.sp").read_text()
    cells = (sample / "cells.spice").read_text()
    for netlist in swaps:
        cells = swap_cell(cells, netlist)
    if ".include cells.spice" not in deck:
        raise MeasurementError(f"{sample}/run.sp does not include cells.spice")
    models = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/ngspice/models"
    if str(models) not in deck:
        raise MeasurementError(f"{sample}/run.sp does not take its models from {models}")
    lines = logical_lines(deck.replace(".include cells.spice", cells, 1).replace(str(models), str(kit)))
    if group != "all":
        lines = rewrite(lines, GROUPS[group])
    dest.mkdir(parents=True, exist_ok=True)
    (dest / "run.sp").write_text("\n".join(lines) + "\n")
    shutil.copy(spiceinit, dest / ".spiceinit")
    return dest / "run.sp"


def terms(folder: Path) -> tuple[float, float]:
    iout = read_path(folder / "feedthru.dat", ["iout"], FEEDTHRU_PATH)["iout"]
    return odd_terms(iout)


def spreads(table: dict[str, np.ndarray]) -> dict[str, tuple[float, float]]:
    """Each group's sample spread (ddof 1) of input 1's and input 2's odd terms, in nA."""
    for g, v in table.items():
        if v.ndim != 2 or v.shape[1] != 2 or len(v) < 2:
            raise MeasurementError(f"group {g}: needs two terms on each of at least two samples, got {v.shape}")
    return {g: (float(np.std(v[:, 0], ddof=1)), float(np.std(v[:, 1], ddof=1))) for g, v in table.items()}


def additivity(table: dict[str, np.ndarray]) -> tuple[float, float]:
    """RMS over the samples of the parts' terms summed, less the nominal die's term counted once for each
    part but one, against the whole draw's term: near zero when the draws add to first order."""
    missing = [g for g in ("all", "none", *PARTS) if g not in table]
    if missing:
        raise MeasurementError(f"additivity needs the groups {', '.join(missing)}")
    resid = sum(table[g] for g in PARTS) - (len(PARTS) - 1) * table["none"] - table["all"]
    return float(np.sqrt(np.mean(resid[:, 0] ** 2))), float(np.sqrt(np.mean(resid[:, 1] ** 2)))


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(description=__doc__)
    ap.add_argument("samples", type=Path, help="a feedthru run folder of signoff sim (CORNER_sample_N inside)")
    ap.add_argument("out", type=Path)
    ap.add_argument("--groups", default=",".join(["all", "none", *PARTS]))
    ap.add_argument("--jobs", type=int, default=8)
    ap.add_argument("--only", help="sample numbers, comma-separated (default: every sample)")
    ap.add_argument("--cell", type=Path, action="append", default=[],
                    help="a cell netlist that replaces the run's own (a schematic changed since the run)")
    args = ap.parse_args(argv)

    folders = sorted(args.samples.glob("*_sample_*"), key=lambda p: int(p.name.rsplit("_", 1)[1]))
    if args.only:
        folders = [f for f in folders if f.name.rsplit("_", 1)[1] in args.only.split(",")]
    if not folders:
        raise SystemExit(f"no sample folders in {args.samples}")
    groups = args.groups.split(",")
    for g in groups:
        if g not in GROUPS:
            raise SystemExit(f"unknown group {g}; groups: {', '.join(GROUPS)}")
    if args.out.exists():
        shutil.rmtree(args.out)
    spiceinit = args.samples.resolve().parents[1] / "spice" / ".spiceinit"
    if not spiceinit.is_file():
        raise SystemExit(f"no ngspice start-up file at {spiceinit}")
    kit = args.out / "kit"
    patch_kit(Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/ngspice/models", kit)
    # with no draws every sample is the same die: one run
    runs = {g: folders[:1] if g == "none" else folders for g in groups}
    swaps = [c.read_text() for c in args.cell]
    decks = [variant(f, g, args.out / g / f.name, spiceinit, kit.resolve(), swaps)
             for g in groups for f in runs[g]]
    with ThreadPoolExecutor(args.jobs) as pool:
        list(pool.map(spicerun.run, decks))

    table = {g: np.array([terms(args.out / g / runs[g][0].name if g == "none" else args.out / g / f.name)
                          for f in folders]) for g in groups}
    print(f"{len(folders)} samples from {args.samples}")
    print(f"{'group':16s} {'in1 sigma':>10s} {'in2 sigma':>10s}   (nA, ddof 1)")
    for g, (s1, s2) in spreads(table).items():
        print(f"{g:16s} {s1:10.2f} {s2:10.2f}")
    if {"all", "none", *PARTS} <= set(table):
        print("sum of parts less all, rms: {:.2f} / {:.2f} nA".format(*additivity(table)))
    for k, f in enumerate(folders):
        print(f.name, " ".join(f"{g}={table[g][k, 0]:.1f}/{table[g][k, 1]:.1f}" for g in groups))
    return 0


if __name__ == "__main__":
    sys.exit(main())
