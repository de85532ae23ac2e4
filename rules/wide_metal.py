#!/usr/bin/env python3
"""HIPRIM wide-metal spacing rules."""

import sys
from collections import namedtuple

import klayout.db as db

from layout_input import box_text, layer_regions, load, main, to_dbu

TAG = "wide_metal"
LISTED = 10

Rule = namedtuple("Rule", "name key layer_name layer space width run")

METALS = (
    ("Metal1", (8, 0)),
    ("Metal2", (10, 0)),
    ("Metal3", (30, 0)),
    ("Metal4", (50, 0)),
    ("Metal5", (67, 0)),
)
TOPMETAL2 = ("TopMetal2", (134, 0))

# Every cell wires its devices in Metal1, while a small cell may stop below the upper levels
REQUIRED = ("Metal1",)
OPTIONAL = ("Metal2", "Metal3", "Metal4", "Metal5", "TopMetal2")

# Space, width and run are in um, and width and run are strict lower bounds
RULES = (
    Rule("M1.e", "m1_e", *METALS[0], 0.22, 0.30, 1.0),
    *(Rule(f"M{number}.e", f"m{number}_e", *METALS[number - 1], 0.24, 0.39, 1.0) for number in range(2, 6)),
    *(Rule(f"M{number}.f", f"m{number}_f", *METALS[number - 1], 0.60, 10.0, 10.0) for number in range(1, 6)),
    # The kit runs TM2.bR only as a recommended rule and leaves inductor areas out of the wide part.
    # It is always run here, with inductors included.
    Rule("TM2.bR", "tm2_br", *TOPMETAL2, 5.0, 5.0, 50.0),
)


def facing_run(pair, wide_border):
    # Measure the run along the part of either edge that borders the wide part
    longest = 0.0
    for edge, other in ((pair.first, pair.second), (pair.second, pair.first)):
        direction = other.d()
        length = direction.length()
        if length == 0:
            continue
        for piece in (db.Edges([edge]) & wide_border).each():
            longest = max(longest, abs(piece.d().sprod(direction)) / length)
    return longest


def violations(layout, metal, rule):
    space = to_dbu(layout, rule.space)
    half_width = to_dbu(layout, rule.width / 2)
    run = to_dbu(layout, rule.run)

    # Open the metal by the width to keep the wide part, as the kit deck does
    wide = metal.sized(-half_width).sized(half_width)
    if wide.is_empty():
        return []

    # Find close edges on the metal alone, then keep pairs beside a long stretch of wide border
    # The kit deck checks the metal against the wide part of itself. There the wide copy
    # shields the metal edge, and a pair of two wide lines is missed.
    pairs = metal.space_check(space, metrics=db.Region.Projection, shielded=True)
    wide_border = wide.edges()
    found = []
    for pair in pairs.each():
        length = facing_run(pair, wide_border)
        if length > run:
            found.append((pair, length))
    return found


def check(path, cell_name):
    layout, cell = load(path, cell_name, TAG)
    dbu = layout.dbu
    counts = {}
    listed = []

    # Read the metals, refusing a cell without the required ones
    layers = {rule.layer_name: rule.layer for rule in RULES}
    required = {name: layers[name] for name in REQUIRED}
    optional = {name: layers[name] for name in OPTIONAL}
    metals = layer_regions(layout, cell, required, optional)

    # Check all rules before printing any count
    for rule in RULES:
        print(f"{TAG}: checking {rule.name} ({rule.space:g} um beside {rule.layer_name} wider than "
              f"{rule.width:g} um over a run above {rule.run:g} um)", flush=True)
        found = violations(layout, metals[rule.layer_name], rule)
        counts[rule.key] = len(found)
        listed.extend((rule, pair, run) for pair, run in found)

    # List the first pairs and give the counts
    for rule, pair, run in listed[:LISTED]:
        print(f"{TAG}: {rule.name} space {pair.distance() * dbu:.3f} um over {run * dbu:.3f} um "
              f"at {box_text(pair.bbox(), dbu)} um")
    if len(listed) > LISTED:
        print(f"{TAG}: {len(listed) - LISTED} more pairs not listed")
    for rule in RULES:
        print(f"{rule.key}.violations = {counts[rule.key]}")
    total = sum(counts.values())
    print(f"wide_metal.violations = {total}")
    return total


if __name__ == "__main__":
    sys.exit(main(TAG, check, "Check the wide-metal spacing rules on Metal1 to Metal5 and TopMetal2."))
