#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# own_rules.py   LU.b and wide-metal spacing on a GDS
# ----------------------------------------------------------------------------
import argparse
import math
import sys
from pathlib import Path

import klayout.db as db

# ============================================================================
# Layers and rules (um)
# ============================================================================
LAYERS = {
    "Activ":     (1, 0),
    "Cont":      (6, 0),
    "Metal1":    (8, 0),
    "Metal2":    (10, 0),
    "pSD":       (14, 0),
    "Metal3":    (30, 0),
    "NWell":     (31, 0),
    "Metal4":    (50, 0),
    "Metal5":    (67, 0),
    "TopMetal2": (134, 0),
}

# Substrate-tie reach (LU.b)
TIE_REACH = 20.0

# Space beside a part wider than width, over a run above run
METALS = ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5")
WIDE_SPACE = [
    # layers           width    run   space
    (METALS[:1],        0.30,   1.0,   0.22),
    (METALS[1:],        0.39,   1.0,   0.24),
    (METALS,           10.00,  10.0,   0.60),
    (("TopMetal2",),    5.00,  50.0,   5.00),
]

CIRCLE_POINTS = 128


class RuleError(Exception):
    pass


# ============================================================================
# Reading
# ============================================================================
def load(path, top_name=None):
    path = Path(path)
    if not path.is_file() or path.stat().st_size == 0:
        raise RuleError(f"{path}: no such file, or empty")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise RuleError(f"{path}: not readable as layout ({error})") from None

    if top_name:
        top = layout.cell(top_name)
        if top is None:
            raise RuleError(f"{path}: no cell named {top_name}")
    else:
        tops = layout.top_cells()
        if len(tops) != 1:
            raise RuleError(f"{path}: {len(tops)} top cells, name one")
        top = tops[0]
    top.flatten(True)

    regions = {}
    for name, (layer, datatype) in LAYERS.items():
        index = layout.find_layer(layer, datatype)
        regions[name] = db.Region() if index is None else db.Region(top.shapes(index))
    if all(region.is_empty() for region in regions.values()):
        raise RuleError(f"{path}: cell {top.name} holds nothing on the rule layers")
    return layout.dbu, regions


# ============================================================================
# LU.b
# ============================================================================
def circle(radius):
    # Edges are tangent to the circle, so the reach is never short of radius.
    outer = radius / math.cos(math.pi / CIRCLE_POINTS)
    angles = [(k + 0.5) * 2 * math.pi / CIRCLE_POINTS for k in range(CIRCLE_POINTS)]
    return db.Polygon([db.Point(round(outer * math.cos(a)), round(outer * math.sin(a))) for a in angles])


def lu_b_markers(dbu, regions):
    outside = regions["Activ"] - regions["NWell"]
    # N+ is Activ outside NWell and not under pSD.
    # A tie is Activ outside NWell under pSD, with a contact on it.
    nplus = outside - regions["pSD"]
    ties = (outside & regions["pSD"]).interacting(regions["Cont"])
    reach = ties.minkowski_sum(circle(round(TIE_REACH / dbu))).merged()
    return (nplus - reach).merged(True, 0).count()


# ============================================================================
# Wide-metal spacing
# ============================================================================
def edge_key(edge):
    return tuple(sorted([(edge.p1.x, edge.p1.y), (edge.p2.x, edge.p2.y)]))


def wide_space_markers(dbu, regions):
    found = set()
    for layers, width, run, space in WIDE_SPACE:
        half = round(width / 2 / dbu)
        for name in layers:
            metal = regions[name].merged()
            wide_edges = metal.sized(-half).sized(half).edges()

            # Keep the plain space pairs with a run above the limit along a wide
            # part. A check against the wide part as a second layer is shielded
            # by that part's own edges and misses a gap between two wide lines.
            # A gap that breaks two rows is one marker.
            for pair in metal.space_check(round(space / dbu), False, db.Metrics.Projection).each():
                beside = db.Edges([pair.first, pair.second]) & wide_edges
                if any(edge.length() > round(run / dbu) for edge in beside.each()):
                    found.add((name, frozenset([edge_key(pair.first), edge_key(pair.second)])))
    return len(found)


# ============================================================================
# Command
# ============================================================================
def main(argv=None):
    parser = argparse.ArgumentParser(description="LU.b and wide-metal spacing markers of a GDS")
    parser.add_argument("gds", help="layout file")
    parser.add_argument("top", nargs="?", help="top cell (default: the single top cell)")
    arguments = parser.parse_args(argv)
    try:
        dbu, regions = load(arguments.gds, arguments.top)
        figures = (lu_b_markers(dbu, regions), wide_space_markers(dbu, regions))
    except Exception as error:
        print(f"own_rules: {error}", file=sys.stderr)
        return 1
    print(f"lu_b_markers = {figures[0]}")
    print(f"wide_space_markers = {figures[1]}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
