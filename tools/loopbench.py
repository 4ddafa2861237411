#!/usr/bin/env python3
"""Loop bench: Tian injections at every opened loop, one deck for each input state"""
from __future__ import annotations

import os
import re
import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import loopcut  # noqa: E402
import spicerun  # noqa: E402

ROOT = Path.cwd()
FS = 0.2
AC = "ac dec 20 10 1g"
COPIES = {"hb_gm": "build/loop/hb_gm_loop.spice", "hb_core": "build/loop/hb_core_loop.spice",
          "hb_bias": "build/loop/hb_bias_loop.spice", "hb_sub": "build/loop/hb_sub_loop.spice"}
INSTANCES = {"xdut.xgm1": "hb_gm", "xdut.xgm2": "hb_gm", "xdut.xcore": "hb_core", "xdut.xbias": "hb_bias",
             "xdut.xsub": "hb_sub"}

# input states: bench deck, Vid1, Vid2
STATES = {
    "in1neg": ("benches/loop.sp", -FS, 0.0),
    "zero": ("benches/loop.sp", 0.0, 0.0),
    "in1pos": ("benches/loop.sp", FS, 0.0),
    "in2neg": ("benches/loop.sp", 0.0, -FS),
    "in2pos": ("benches/loop.sp", 0.0, FS),
    "prodneg": ("benches/loop.sp", FS, -FS),
    "prodpos": ("benches/loop.sp", FS, FS),
    "test": ("benches/loop_tm.sp", 0.0, 0.0),
}

IN1 = ("in1neg", "zero", "in1pos")
IN2 = ("in2neg", "zero", "in2pos")
BIAS = "xdut.xbias"

# loops: name, opened net (instance path and cut net), states in the order of their index k
LOOPS = [
    ("bx", "xdut.xcore.lbx", ("in1neg", "zero", "in1pos", "in2neg", "in2pos", "prodneg", "prodpos")),
    ("divisor", "xdut.xcore.lg2", ("in1neg", "zero", "in1pos", "in2neg", "in2pos", "prodneg", "prodpos", "test")),
    ("inputdiode", "xdut.xcore.lg6", ("in1neg", "zero", "in1pos", "in2neg", "in2pos", "prodneg", "prodpos", "test")),
    ("sub", "xdut.xsub.lg", ("prodneg", "zero", "prodpos")),
    ("boostpa", "xdut.xgm1.lbp", IN1),
    ("boostna", "xdut.xgm1.lbn", IN1),
    ("eqa", "xdut.xgm1.leq", IN1),
    ("boostpb", "xdut.xgm2.lbp", IN2),
    ("boostnb", "xdut.xgm2.lbn", IN2),
    ("eqb", "xdut.xgm2.leq", IN2),
    ("dumpa", "xdut.xgm1.ldump", ("test",)),
    ("dumpb", "xdut.xgm2.ldump", ("test",)),
    *((name, f"{BIAS}.{net}", ("zero",)) for name, net in (
        ("pb", "lpb"), ("ix", "lix"), ("ib", "lib"), ("cn", "lcn"), ("cp", "lcp"), ("cb", "lcb"), ("ca", "lca"),
        ("vcp", "lvcp"), ("taila", "ltaila"), ("tailb", "ltailb"), ("byr", "lbyr"), ("byi", "lbyi"),
        ("osr", "losr"), ("byf", "lbyf"))),
    *((name, f"{BIAS}.{net}", ("test",)) for name, net in (
        ("ita", "lita"), ("itb", "litb"), ("tiba", "ltiba"), ("tibb", "ltibb"))),
]

def fail(message: str) -> None:
    print(f"loop: {message}", file=sys.stderr)
    sys.exit(1)


def sources(net: str) -> tuple[str, str]:
    path, _, name = net.rpartition(".")
    return f"v.{path}.vloop_{name}", f"i.{path}.iloop_{name}"


def body(deck: str, copies: dict[str, Path]) -> str:
    """The bench deck without its title and .end, with $ROOT filled in and each cell's cut copy taken from
    this run's folder."""
    try:
        return spicerun.deck_body(deck, {str(ROOT / COPIES[cell]): str(path) for cell, path in copies.items()})
    except spicerun.RunError as e:
        fail(str(e))


def write_copies(netlist: Path, folder: Path) -> dict[str, Path]:
    """Cut each cell as signed off (a drawn block's extracted netlist included) at the cuts that its copy in
    build/loop lists, and refuse a cut without a probe or a probe without a cut."""
    cells = netlist.read_text()
    opened, copies = set(), {}
    for cell, path in COPIES.items():
        built = (ROOT / path).read_text()
        cuts = re.search(r"(?m)^\* cuts: (.*)$", built)
        if not cuts:
            fail(f"{path} has no cuts line; run make loops")
        try:
            copy = loopcut.probe_cell(cells, cell, cuts[1].split())
        except SystemExit as e:
            fail(f"{cell} in {netlist.name}: {e}")
        copies[cell] = folder / Path(path).name
        copies[cell].write_text(copy)
        opened |= {f"{inst}.{cut.rpartition(':')[2].lower()}" for inst, of in INSTANCES.items() if of == cell
                   for cut in cuts[1].split()}

    # every cut is probed, and every probe is a cut
    planned = {net for _, net, _ in LOOPS}
    if opened - planned:
        fail(f"loops opened but not probed: {', '.join(sorted(opened - planned))}")
    if planned - opened:
        fail(f"probes at no cut: {', '.join(sorted(planned - opened))}")
    return copies


def run(deck: Path) -> str:
    try:
        return spicerun.run(deck)
    except spicerun.RunError as e:
        fail(str(e))


def node_voltages(path: Path) -> dict[str, float]:
    found = {}
    for line in path.read_text().splitlines():
        m = re.match(r"\s*(\S+)\s*=\s*(\S+)\s*$", line)
        if m and "#" not in m[1]:
            found[m[1]] = float(m[2])
    if len(found) < 100:
        fail(f"{path.name}: only {len(found)} node voltages")
    return found


def deck(title: str, state: str, extra: str, control: list[str], copies: dict[str, Path]) -> str:
    bench, vid1, vid2 = STATES[state]
    steps = [".control", "set num_threads=1", f"alter Vd1 dc={vid1}", f"alter Vd2 dc={vid2}", *control, ".endc", ".end"]
    return spicerun.header(title) + body(bench, copies) + extra + "\n".join(steps) + "\n"


def main() -> int:
    folder = Path(os.environ["SIGNOFF_DIR"])
    copies = write_copies(Path(os.environ["SIGNOFF_NETLIST"]), folder)

    # write the plan
    plan: dict[str, list[tuple[str, int, str]]] = {state: [] for state in STATES}
    for name, net, states in LOOPS:
        (folder / f"loopstates_{name}").write_text(f" 0 {len(states)}\n")
        for k, state in enumerate(states, 1):
            plan[state].append((name, k, net))

    for state, probes in plan.items():
        t0 = time.time()

        # solve the operating point from scratch
        op = folder / f"op_{state}.sp"
        op.write_text(deck(f"loop: operating point at {state}", state, "", ["op", f"print all > op_{state}.txt"], copies))
        run(op)
        volts = node_voltages(folder / f"op_{state}.txt")
        t1 = time.time()

        # inject at each loop from that point
        # The injection deck starts from the fresh point as nodesets, so its operating points skip the 10 s of
        # gmin stepping; the point it reaches is compared with the fresh one below.
        nodesets = "".join(f".nodeset v({node})={v:.10e}\n" for node, v in volts.items())
        control = ["op", f"print all > warm_{state}.txt"]
        for name, k, net in probes:
            vsrc, isrc = sources(net)
            for kind, src in (("loopv", vsrc), ("loopi", isrc)):
                control += [f"alter @{src}[acmag]=1", AC, f"let vv = v({net})", f"let ii = i({vsrc})",
                            f"wrdata {kind}_{name}{k} vv ii", f"alter @{src}[acmag]=0"]
        ac = folder / f"ac_{state}.sp"
        ac.write_text(deck(f"loop: injections at {state}", state, nodesets, control, copies))
        run(ac)

        # confirm that the warm start found the same point
        warm = node_voltages(folder / f"warm_{state}.txt")
        worst = max((abs(warm.get(node, float("inf")) - v), node) for node, v in volts.items())
        if worst[0] > 1e-3:
            fail(f"{state}: the warm operating point differs by {worst[0]:.3g} V at {worst[1]}")
        for name, k, _ in probes:
            for kind in ("loopv", "loopi"):
                if not (folder / f"{kind}_{name}{k}").is_file():
                    fail(f"{state}: {kind}_{name}{k} was not written; see {ac.with_suffix('.log')}")
        print(f"loop: {state}: {len(probes)} loops, operating point {t1 - t0:.1f} s, injections {time.time() - t1:.1f} s",
              flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
