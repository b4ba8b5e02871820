#!/usr/bin/env python3
"""Space beside wide metal lines on a GDS, as the kit's M1.e/f, Mn.e/f and TM2.bR ask."""

import argparse
import sys

import klayout.db as db

from gds_input import fail, load

# layer, line wider than (um), space (um), over a parallel run above (um)
RULES = [
    ("Metal1", (8, 0), 0.3, 0.22, 1.0),
    ("Metal1", (8, 0), 10.0, 0.6, 10.0),
]
for name, number in [("Metal2", 10), ("Metal3", 30), ("Metal4", 50), ("Metal5", 67)]:
    RULES.append((name, (number, 0), 0.39, 0.24, 1.0))
    RULES.append((name, (number, 0), 10.0, 0.6, 10.0))
RULES.append(("TopMetal2", (134, 0), 5.0, 5.0, 50.0))


def violations(layout, cell, spec, width, space, run):
    index = layout.find_layer(*spec)
    if index is None:
        return db.EdgePairs()
    metal = db.Region(cell.begin_shapes_rec(index)).merged()
    half = round(width / 2 / layout.dbu)
    # Opening by half the width keeps only the parts wider than the limit; a line
    # exactly at the limit vanishes, as "wider than" asks.
    wide = metal.sized(-half).sized(half) & metal
    dbu = layout.dbu
    return metal.separation_check(
        wide, round(space / dbu), False, db.Region.Projection, None,
        round(run / dbu) + 1, None, False)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds")
    args = parser.parse_args()

    layout, top = load(args.gds)
    total = 0
    for name, spec, width, space, run in RULES:
        found = violations(layout, top, spec, width, space, run)
        total += found.count()
        print(f"# {name}: {found.count()} places under {space} um beside lines wider than {width} um over more than {run} um")
        for pair in found.each():
            print(f"#   {pair.to_dtype(layout.dbu)}")
    print(f"wide_metal_violations = {total}")
    return 1 if total else 0


if __name__ == "__main__":
    sys.exit(main())
