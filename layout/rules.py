#!/usr/bin/env python3
"""Our own measurement of two SG13G2 rules on a GDS: latch-up tie distance (LU.b) and wide-metal spacing."""

import argparse
import math
import sys

import klayout.db as db

ACTIV = (1, 0)
PSD = (14, 0)
NWELL = (31, 0)
METALS = {"Metal1": (8, 0), "Metal2": (10, 0), "Metal3": (30, 0), "Metal4": (50, 0), "Metal5": (67, 0),
          "TopMetal2": (134, 0)}

TIE_REACH = 20.0

# (layers, wider than, space, parallel run above), all in um
WIDE_RULES = [
    (["Metal1"], 0.30, 0.22, 1.0),
    (["Metal2", "Metal3", "Metal4", "Metal5"], 0.39, 0.24, 1.0),
    (["Metal1", "Metal2", "Metal3", "Metal4", "Metal5"], 10.0, 0.60, 10.0),
    (["TopMetal2"], 5.0, 5.0, 50.0),
]


class RuleError(Exception):
    pass


def load(path, cell_name=None):
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise RuleError(f"cannot read {path}: {error}") from None
    tops = layout.top_cells()
    if cell_name:
        cell = layout.cell(cell_name)
        if cell is None:
            raise RuleError(f"{path} has no cell {cell_name}")
    elif len(tops) == 1:
        cell = tops[0]
    else:
        raise RuleError(f"{path} has {len(tops)} top cells; name one")
    return layout, cell


def region(layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    found = db.Region(cell.begin_shapes_rec(index))
    found.merge()
    return found


def disk(radius, dbu, sides=64):
    # inscribed polygon, so a point it reaches is truly within the radius
    points = [db.Point(round(radius / dbu * math.cos(2 * math.pi * k / sides)),
                       round(radius / dbu * math.sin(2 * math.pi * k / sides))) for k in range(sides)]
    return db.Polygon(points)


def diffusions(layout, cell):
    """N+ areas outside a well and substrate ties, as Regions."""
    activ, psd, nwell = (region(layout, cell, layer) for layer in (ACTIV, PSD, NWELL))
    return (activ - psd) - nwell, (activ & psd) - nwell


def tie_distance(layout, cell):
    """N+ areas outside a well that lie further than 20 um from a substrate tie, as a Region."""
    nplus, ties = diffusions(layout, cell)
    if nplus.is_empty():
        return db.Region()
    if ties.is_empty():
        return nplus
    reach = ties.minkowski_sum(disk(TIE_REACH, layout.dbu))
    reach.merge()
    return nplus - reach


def wide_spacing(layout, cell):
    """Spaces beside wide lines below the wide-metal rules: a list of (layer, rule text, EdgePair)."""
    dbu = layout.dbu
    found = []
    for names, width, space, run in WIDE_RULES:
        for name in names:
            metal = region(layout, cell, METALS[name])
            if metal.is_empty():
                continue
            # parts wider than the limit survive an opening by half that width
            half = int(round(width / dbu / 2)) + 1
            wide = metal.sized(-half).sized(half) & metal
            if wide.is_empty():
                continue
            wide_edges = wide.edges()
            pairs = metal.space_check(int(round(space / dbu)), False, db.Metrics.Projection, None,
                                      int(round(run / dbu)) + 1, None)
            for pair in pairs.each():
                sides = db.Edges([pair.first, pair.second])
                # a pair counts where one of its edges lies on the boundary of a wide part, along the run
                along = sides & wide_edges
                if not along.is_empty() and max(edge.length() for edge in along.each()) * dbu > run:
                    found.append((name, f"{space} um beside a line wider than {width} um over a run above {run} um",
                                  pair))
    return found


def check(path, cell_name=None):
    """Print every violation and return their count."""
    layout, cell = load(path, cell_name)
    dbu = layout.dbu
    nplus, ties = diffusions(layout, cell)
    if nplus.is_empty() and ties.is_empty():
        raise RuleError(f"{path} has no diffusion (Activ {ACTIV[0]}/{ACTIV[1]}) in {cell.name}")
    metals = {name: region(layout, cell, layer).count() for name, layer in METALS.items()}
    print(f"checked {cell.name}: {nplus.count()} N+ area(s) outside a well, {ties.count()} substrate tie(s), "
          + ", ".join(f"{name} {count} shape(s)" for name, count in metals.items()))
    count = 0
    far = tie_distance(layout, cell)
    for polygon in far.each():
        box = polygon.bbox()
        print(f"LU.b: N+ area outside a well further than {TIE_REACH:g} um from a substrate tie at "
              f"({box.left * dbu:.3f}, {box.bottom * dbu:.3f}) to ({box.right * dbu:.3f}, {box.top * dbu:.3f})")
        count += 1
    for name, rule, pair in wide_spacing(layout, cell):
        box = pair.bbox()
        print(f"{name} wide spacing: {pair.distance() * dbu:.3f} um, {rule}, at "
              f"({box.left * dbu:.3f}, {box.bottom * dbu:.3f}) to ({box.right * dbu:.3f}, {box.top * dbu:.3f})")
        count += 1
    return count


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds")
    parser.add_argument("--cell")
    args = parser.parse_args()
    try:
        count = check(args.gds, args.cell)
    except RuleError as error:
        sys.exit(f"rules: {error}")
    print(f"rules: {count} violation(s) in {args.gds}")
    sys.exit(1 if count else 0)


if __name__ == "__main__":
    main()
