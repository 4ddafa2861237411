#!/usr/bin/env python3
"""Latch-up tie and wide-metal spacing check"""
from __future__ import annotations

import argparse
import math
import sys
from pathlib import Path

import klayout.db as db

# SG13G2 GDS layers (layer, datatype)
LAYERS = {"Activ": (1, 0), "Cont": (6, 0), "nSD:block": (7, 21), "pSD": (14, 0), "IND": (27, 0),
          "NWell": (31, 0), "PWell:block": (46, 21), "Metal1": (8, 0), "Metal2": (10, 0), "Metal3": (30, 0),
          "Metal4": (50, 0), "Metal5": (67, 0), "TopMetal2": (134, 0)}
CHECKED = ["Activ", "Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal2"]

# LU.b from "SG13G2 Layout Rules", section 7.2.2, with the derived layers of section 4.2
TIE_REACH = 20.0

# Wide-metal rules from "SG13G2 Layout Rules", sections 5.16, 5.17 and 5.25:
# (rule, layer, line wider than, parallel run more than, minimum space), all in um
WIDE_RULES = [("M1.e", "Metal1", 0.3, 1.0, 0.22), ("M1.f", "Metal1", 10.0, 10.0, 0.6)]
for n in range(2, 6):
    WIDE_RULES += [(f"M{n}.e", f"Metal{n}", 0.39, 1.0, 0.24), (f"M{n}.f", f"Metal{n}", 10.0, 10.0, 0.6)]
WIDE_RULES.append(("TM2.bR", "TopMetal2", 5.0, 50.0, 5.0))


class CheckError(Exception):
    pass


def load(path: Path, cell_name: str | None) -> tuple[db.Layout, db.Cell]:
    if not path.is_file():
        raise CheckError(f"no such layout file: {path}")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise CheckError(f"cannot read {path}: {error}") from None
    if cell_name:
        top = layout.cell(cell_name)
        if top is None:
            raise CheckError(f"no cell {cell_name} in {path}")
        return layout, top
    tops = layout.top_cells()
    if len(tops) != 1:
        names = ", ".join(c.name for c in tops) or "none"
        raise CheckError(f"{path} has {len(tops)} top cells ({names}), so name one with --cell")
    return layout, tops[0]


def read_layers(layout: db.Layout, top: db.Cell) -> dict[str, db.Region]:
    layers = {}
    for name, (layer, datatype) in LAYERS.items():
        index = layout.find_layer(layer, datatype)
        layers[name] = db.Region() if index is None else db.Region(top.begin_shapes_rec(index)).merged()
        print(f"flattened {name} ({layer}/{datatype}): {layers[name].count()} shapes")
    return layers


def disk(radius: int, sides: int = 128) -> db.Polygon:
    # Use an inscribed 128-gon, so the reach falls at most 6 nm short of the radius and errs toward a violation.
    points = [db.Point(round(radius * math.cos(2 * math.pi * k / sides)),
                       round(radius * math.sin(2 * math.pi * k / sides))) for k in range(sides)]
    return db.Polygon(points)


def um_box(box: db.Box, dbu: float) -> str:
    return f"({box.left * dbu:.3f}, {box.bottom * dbu:.3f}) to ({box.right * dbu:.3f}, {box.top * dbu:.3f}) um"


def check_tie_reach(layers: dict[str, db.Region], dbu: float) -> tuple[list[str], int]:
    # derive N+ and substrate ties in PWell
    outside_pwell = layers["NWell"] + layers["PWell:block"]
    nplus = (layers["Activ"] - layers["pSD"] - layers["nSD:block"] - outside_pwell).merged()
    pplus = ((layers["Activ"] & layers["pSD"]) - outside_pwell).merged()

    # count a tie only where a contact lands on it
    ties = pplus.interacting(layers["Cont"] & pplus)
    print(f"LU.b: {nplus.count()} N+ areas, {ties.count()} substrate ties "
          f"({pplus.count() - ties.count()} P+ areas without a contact not counted)")

    # keep the parts of N+ beyond reach of every tie
    reach = ties.minkowski_sum(disk(round(TIE_REACH / dbu))).merged()
    far = (nplus - reach).merged()
    lines = [f"LU.b  N+Activ  {um_box(p.bbox(), dbu)}, more than {TIE_REACH:g} um from a substrate tie"
             for p in far.each()]
    return lines, nplus.count()


def runs(edges: db.Edges, bridge: int) -> list[db.Edge]:
    # lengthen every piece by under half the bridge, merge the collinear ones, and shorten them back
    half = (bridge - 1) // 2
    lengthened = db.Edges([edge.extended(half) for edge in edges.each()]).merged()
    return [edge.extended(-half) for edge in lengthened.each()]


def lies_on(edge: db.Edge, run: db.Edge) -> bool:
    if run.distance_abs(edge.p1) > 1 or run.distance_abs(edge.p2) > 1:
        return False
    span = sorted((point - run.p1).sprod(run.d()) for point in (edge.p1, edge.p2))
    return span[1] > 0 and span[0] < run.d().sprod(run.d())


def facing_pairs(line: db.Polygon, other: db.Polygon, gap: int) -> db.EdgePairs:
    # measure by projection, so that an edge pair's length is its parallel run
    if line == other:
        return db.Region(line).space_check(gap, metrics=db.Region.Projection)
    return db.Region(line).separation_check(db.Region(other), gap, metrics=db.Region.Projection)


def check_wide_space(layers: dict[str, db.Region], dbu: float, rule: str, layer: str, width: float, run: float,
                     space: float) -> tuple[list[str], int]:
    # open the layer by half the width to keep the wide parts only
    half = round(width / 2 / dbu)
    gap, limit = round(space / dbu), round(run / dbu)
    metal = layers[layer]
    wide_source = metal - layers["IND"] if rule == "TM2.bR" else metal
    wide = wide_source.sized(-half).sized(half)

    # check each wide line against every line near it and against itself, once a pair
    # Each pair of lines is checked on its own, because a separation check from the layer to its own wide
    # parts misses two wide lines (their coincident edges shield each other), and because a run belongs to
    # two lines.
    lines, done = [], set()
    for line in metal.interacting(wide).each():
        line_wide = wide & db.Region(line)
        for other in metal.interacting(line_wide.sized(gap)).each():
            key = frozenset((line, other))
            if key in done:
                continue
            done.add(key)
            other_wide = line_wide if other == line else wide & db.Region(other)
            pairs = list(facing_pairs(line, other, gap).each())
            if not pairs:
                continue

            # merge the facing edges of each wide part into runs
            # A gap in an edge narrower than the space (a notch or a slot) is bridged, so that it cannot cut
            # one run into pieces shorter than the limit.
            facing = db.Edges()
            for pair in pairs:
                facing += db.Edges([pair.first]) & line_wide.edges()
                facing += db.Edges([pair.second]) & other_wide.edges()
            long_runs = [edge for edge in runs(facing, gap) if edge.length() > limit]

            # report the pairs on each long run, one line for runs that share a pair
            groups: list[tuple[set[int], int]] = []
            for edge in long_runs:
                members = {k for k, pair in enumerate(pairs)
                           if lies_on(pair.first, edge) or lies_on(pair.second, edge)}
                if not members:
                    raise CheckError(f"{rule}: no edge pair lies on the run {edge}")
                length = edge.length()
                for group in [g for g in groups if g[0] & members]:
                    groups.remove(group)
                    members |= group[0]
                    length = max(length, group[1])
                groups.append((members, length))
            for members, length in groups:
                box = db.Box()
                for k in members:
                    box += pairs[k].bbox()
                distance = min(pairs[k].distance() for k in members)
                lines.append(f"{rule}  {layer}  space {distance * dbu:.3f} um at {um_box(box, dbu)}, "
                             f"limit {space:g} um, run {length * dbu:.3f} um")
    return lines, wide.count()


def main() -> int:
    parser = argparse.ArgumentParser(description="Check LU.b and the wide-metal spacing rules on a GDS.")
    parser.add_argument("gds", type=Path)
    parser.add_argument("--cell", help="top cell (default: the only top cell)")
    args = parser.parse_args()

    # read and pick the top cell
    print(f"reading {args.gds}")
    try:
        layout, top = load(args.gds, args.cell)
    except CheckError as error:
        print(f"rulecheck: {error}", file=sys.stderr)
        return 2
    print(f"flattening cell {top.name}, database unit {layout.dbu:g} um")
    layers = read_layers(layout, top)
    if all(layers[name].is_empty() for name in CHECKED):
        print(f"rulecheck: cell {top.name} has no Activ and no metal to check", file=sys.stderr)
        return 2

    # run every rule, violations first
    summaries, total = [], 0
    lines, count = check_tie_reach(layers, layout.dbu)
    for line in lines:
        print(line)
    summaries.append(f"rule LU.b: {len(lines)} violations ({count} N+ areas checked)")
    total += len(lines)
    for rule, layer, width, run, space in WIDE_RULES:
        print(f"{rule}: {layer} lines wider than {width:g} um, run over {run:g} um, space {space:g} um")
        try:
            lines, count = check_wide_space(layers, layout.dbu, rule, layer, width, run, space)
        except CheckError as error:
            print(f"rulecheck: {error}", file=sys.stderr)
            return 2
        for line in lines:
            print(line)
        summaries.append(f"rule {rule}: {len(lines)} violations ({count} wide {layer} shapes checked)")
        total += len(lines)

    print("\n".join(summaries))
    print(f"rulecheck: {total} violations in {top.name}")
    return 1 if total else 0


if __name__ == "__main__":
    sys.exit(main())
