#!/usr/bin/env python3
"""LU.b on a GDS: every part of an N+ area outside an NWell lies within 20 um of a substrate tie."""

import argparse
import math
import sys

import klayout.db as db

from gds_input import fail, load

# kit layers (sg13g2.map, sg13g2.lyp)
ACTIV = (1, 0)
CONT = (6, 0)
PSD = (14, 0)
NWELL = (31, 0)

LIMIT_UM = 20.0
SIDES = 64


def region(layout, cell, spec):
    index = layout.find_layer(*spec)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index)).merged()


def disc(radius):
    # The polygon's corners lie on the circle, so it never reaches further than the
    # limit: a point between 19.98 and 20 um away, off the axes, counts as a miss.
    points = [db.Point(round(radius * math.cos(2 * math.pi * k / SIDES)),
                       round(radius * math.sin(2 * math.pi * k / SIDES))) for k in range(SIDES)]
    return db.Polygon(points)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds")
    args = parser.parse_args()

    layout, top = load(args.gds)
    activ = region(layout, top, ACTIV)
    psd = region(layout, top, PSD)
    nwell = region(layout, top, NWELL)
    cont = region(layout, top, CONT)

    n_plus = activ - psd - nwell
    ties = ((activ & psd) - nwell).interacting(cont)
    reach = db.Region()
    for tie in ties.each():
        reach.insert(tie.minkowski_sum(disc(LIMIT_UM / layout.dbu), False))
    far = (n_plus - reach.merged()).merged()

    print(f"# {n_plus.count()} N+ areas outside NWell, {ties.count()} substrate ties, limit {LIMIT_UM} um")
    for polygon in far.each():
        box = polygon.bbox().to_dtype(layout.dbu)
        print(f"# farther than {LIMIT_UM} um from a tie: {box}")
    print(f"lu_b_violations = {far.count()}")
    return 1 if far.count() else 0


if __name__ == "__main__":
    sys.exit(main())
