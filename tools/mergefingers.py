#!/usr/bin/env python3
"""Merge parallel MOS fingers of an extracted netlist"""
from __future__ import annotations

import argparse
import re
import sys
from collections import OrderedDict
from pathlib import Path

MOS = ("sg13_lv_pmos", "sg13_lv_nmos")
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}
JUNCTIONS = ("ad", "as", "pd", "ps")

# z1 and wmin of the kit's sg13_lv_nmos and sg13_lv_pmos subcircuits
KIT_Z1 = 0.34e-6
KIT_WMIN = 0.15e-6


def value(text: str) -> float:
    m = re.fullmatch(r"([-+0-9.eE]+)([fpnum]?)", text)
    if not m:
        raise SystemExit(f"mergefingers: cannot read the value {text!r}")
    return float(m[1]) * SCALE[m[2]]


def kit_junctions(width: float) -> dict[str, float]:
    """Return the junction areas and perimeters that the kit's MOS subcircuit gives one finger with as = 0."""
    w = max(width, KIT_WMIN)
    return {"ad": w * KIT_Z1, "as": w * KIT_Z1, "pd": 2 * (w + KIT_Z1), "ps": 2 * (w + KIT_Z1)}


def junctions(name: str, d: str, s: str, params: dict[str, str]) -> dict[str, float]:
    """Return one finger's own junction areas and perimeters, as the kit would simulate the finger alone."""
    missing = [k for k in ("w", "l", *JUNCTIONS) if k not in params]
    if missing:
        raise SystemExit(f"mergefingers: {name} has no {', '.join(missing)}")
    own = {k: value(params[k]) for k in JUNCTIONS}

    # The kit tests as alone: with as = 0 it computes all four from w and ng, and with as > 0 it takes all
    # four as written (ad = 0 included), so a zero is replaced only where the kit would replace it.
    if own["as"] <= 1e-50:
        return kit_junctions(value(params["w"]))

    # Give a finger with drain and source on one net the kit's own share too. Magic writes such a finger's
    # source as 0 or as the node's whole diffusion, and the kit already replaces every one written as 0.
    if d == s:
        return kit_junctions(value(params["w"]))
    return own


def merge(text: str) -> tuple[str, int, int]:
    """Return the netlist with every group of MOS fingers that share drain/source, gate, bulk, model, w and l
    written as one device of their summed width, ng fingers and summed junction areas and perimeters, and
    the counts of fingers and devices."""
    out: list[str] = []
    groups: "OrderedDict[tuple, dict]" = OrderedDict()
    fingers = 0
    lines = text.splitlines()
    for line, following in zip(lines, lines[1:] + [""]):
        words = line.split()
        if len(words) < 6 or not line[:1] in "Xx" or words[5] not in MOS:
            out.append(line)
            continue
        if following.startswith("+"):
            raise SystemExit(f"mergefingers: {words[0]} continues on the next line")
        name, d, g, s, b, model = words[:6]
        if not all("=" in word for word in words[6:]):
            raise SystemExit(f"mergefingers: cannot read the parameters of {name}")
        params = dict(word.split("=", 1) for word in words[6:])
        if "ng" in params or "m" in params or "M" in params:
            raise SystemExit(f"mergefingers: {name} already has ng or m; expected one finger a device")
        fingers += 1
        own = junctions(name, d, s, params)
        key = (tuple(sorted((d, s))), g, b, model, params["w"], params["l"])
        if key not in groups:
            groups[key] = {"name": name, "d": d, "s": s, "g": g, "b": b, "model": model, "params": params,
                           "n": 0, "ad": 0.0, "as": 0.0, "pd": 0.0, "ps": 0.0, "at": len(out)}
            out.append(None)
        group = groups[key]
        group["n"] += 1

        # add the finger's own junctions, drain to the group's drain
        same = d == group["d"]
        group["ad"] += own["ad" if same else "as"]
        group["as"] += own["as" if same else "ad"]
        group["pd"] += own["pd" if same else "ps"]
        group["ps"] += own["ps" if same else "pd"]

    for group in groups.values():
        p = dict(group["params"])
        p["w"] = f"{value(p['w']) * group['n'] * 1e6:.6g}u"
        p["ng"] = str(group["n"])
        for k in ("ad", "as"):
            p[k] = f"{group[k] * 1e12:.6g}p"
        for k in ("pd", "ps"):
            p[k] = f"{group[k] * 1e6:.6g}u"
        fields = " ".join(f"{k}={v}" for k, v in p.items())
        out[group["at"]] = f"{group['name']} {group['d']} {group['g']} {group['s']} {group['b']} {group['model']} {fields}"
    return "\n".join(out) + "\n", fingers, len(groups)


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlist", type=Path)
    parser.add_argument("out", type=Path)
    args = parser.parse_args(argv)
    if not args.netlist.is_file():
        print(f"mergefingers: no file {args.netlist}", file=sys.stderr)
        return 2
    text, fingers, devices = merge(args.netlist.read_text())
    if fingers == 0:
        print(f"mergefingers: no MOS finger in {args.netlist}", file=sys.stderr)
        return 2
    header = (f"* generated by tools/mergefingers.py from {args.netlist}: the extraction with its parallel MOS\n"
              f"* fingers merged ({fingers} fingers into {devices} devices); every other line as extracted\n")
    args.out.write_text(header + text)
    print(f"mergefingers: {fingers} fingers into {devices} devices, {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
