#!/usr/bin/env python3
"""HIPRIM latch-up rule LU.b."""

import math
import sys

import klayout.db as db

from layout_input import box_text, layer_regions, load, main, to_dbu

TAG = "latchup"

# Without Activ there is no N+ to check, and without pSD there is no ptap to reach
REQUIRED = {"Activ": (1, 0), "pSD": (14, 0)}

# The blocks and the wells only take area out of N+ and PWell, so a cell may lack them
OPTIONAL = {"nSD:block": (7, 21), "NWell": (31, 0), "PWell:block": (46, 21)}

TIE_REACH_UM = 20.0
DISC_POINTS = 512
LISTED = 10


def disc(radius):
    # Keep the vertices on the radius, so the reach falls short by less than 0.4 nm at 20 um
    step = 2 * math.pi / DISC_POINTS
    return db.Polygon([
        db.Point(round(radius * math.cos(index * step)), round(radius * math.sin(index * step)))
        for index in range(DISC_POINTS)
    ])


def check(path, cell_name):
    layout, cell = load(path, cell_name, TAG)
    regions = layer_regions(layout, cell, REQUIRED, OPTIONAL)
    activ = regions["Activ"]
    psd = regions["pSD"]
    nsd_block = regions["nSD:block"]
    wells = regions["NWell"] + regions["PWell:block"]

    # Derive N+ and P+ the way the kit deck does
    nplus = activ - (psd + nsd_block)
    pplus = activ & psd

    # Keep what sits in PWell, which is outside NWell and PWell:block
    nplus = nplus - wells
    ties = pplus - wells
    print(f"{TAG}: {nplus.count()} N+ areas and {ties.count()} ptaps in PWell", flush=True)

    # Grow the ptaps by a true 20 um disc
    # The kit deck grows ties in 0.5 um octagon steps and flags only N+ shapes that reach no tie at all.
    # Here every part of the N+ is measured, so the far end of a long strip is flagged too.
    print(f"{TAG}: checking LU.b (N+ in PWell within {TIE_REACH_UM:g} um of a ptap)", flush=True)
    reach = ties.minkowski_sum(disc(to_dbu(layout, TIE_REACH_UM)))
    far = (nplus - reach).merged()

    # List the first regions and give the count
    regions = sorted(far.each(), key=lambda polygon: (polygon.bbox().left, polygon.bbox().bottom))
    for polygon in regions[:LISTED]:
        area = polygon.area() * layout.dbu ** 2
        print(f"{TAG}: LU.b N+ beyond reach at {box_text(polygon.bbox(), layout.dbu)} um, {area:.3f} um2")
    if len(regions) > LISTED:
        print(f"{TAG}: {len(regions) - LISTED} more LU.b regions not listed")
    print(f"lu_b.violations = {len(regions)}")
    return len(regions)


if __name__ == "__main__":
    sys.exit(main(TAG, check, "Check that every N+ area in PWell lies within 20 um of a ptap."))
