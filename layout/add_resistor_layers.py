#!/usr/bin/env python3
"""Resistor layers for Magic GDS."""

# Magic's GDS leaves EXTBlock (111/0) off every rppd and rhigh and nSD (7/0)
# off every rhigh, and without them neither the kit's DRC deck nor a GDS read
# back into Magic sees a resistor. This script adds both layers in the top cell.
#
# The body of a poly resistor is PolyRes (128/0) under SalBlock (28/0), which
# Magic writes the same way for rppd and rhigh. An rhigh is therefore known by
# the name of a cell that holds it: draw every rhigh in a cell whose name
# matches --rhigh-cells (default *rhigh*), or pass --all-rhigh.
#
# Each new shape is the resistor's whole poly (body and heads) grown by 0.18 um
# (Rppd.d, Rhi.c, Rhi.e) with gaps under 0.31 um closed (EXTB.b). That is the
# pSD that Magic writes around the resistor, and an rhigh's nSD must equal its
# pSD (Rhi.b), so the script warns where the two differ.

import argparse
import fnmatch
import sys

import klayout.db as db

POLY = (5, 0)
POLYRES = (128, 0)
SALBLOCK = (28, 0)
PSD = (14, 0)
NSD = (7, 0)
EXTBLOCK = (111, 0)

ENCLOSURE_UM = 0.18
HALF_SPACE_UM = 0.155


def region(layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index))


def bodies(layout, top, patterns, all_rhigh):
    index = layout.find_layer(*POLYRES)
    found = {"rppd": db.Region(), "rhigh": db.Region()}
    if index is None:
        return found
    shapes = top.begin_shapes_rec(index)
    while not shapes.at_end():
        names = [layout.cell(element.cell_inst().cell_index).name for element in shapes.path()]
        names.append(top.name)
        rhigh = all_rhigh or any(fnmatch.fnmatch(name.lower(), pattern.lower())
                                 for name in names for pattern in patterns)
        polygon = shapes.shape().polygon
        if polygon is not None:
            found["rhigh" if rhigh else "rppd"].insert(polygon.transformed(shapes.trans()))
        shapes.next()
    return found


def cover(poly, found, dbu):
    grow = round(ENCLOSURE_UM / dbu)
    close = round(HALF_SPACE_UM / dbu)
    return poly.interacting(found).sized(grow).sized(close).sized(-close).merged()


def where(shapes, dbu):
    box = next(shapes.each()).bbox()
    return f"({box.center().x * dbu:.3f}, {box.center().y * dbu:.3f}) um"


def main():
    parser = argparse.ArgumentParser(description="Add EXTBlock and nSD to the rppd and rhigh resistors of a Magic GDS.")
    parser.add_argument("gds", help="GDS written by Magic")
    parser.add_argument("-o", "--output", help="file to write (default: the input, in place)")
    parser.add_argument("--cell", help="top cell (default: the only top cell)")
    parser.add_argument("--rhigh-cells", nargs="+", default=["*rhigh*"], metavar="GLOB",
                        help="names of cells whose resistors are rhigh (default: *rhigh*)")
    parser.add_argument("--all-rhigh", action="store_true", help="treat every resistor as rhigh")
    options = parser.parse_args()

    # Read the layout
    layout = db.Layout()
    layout.read(options.gds)
    top = layout.cell(options.cell) if options.cell else layout.top_cell()
    if top is None:
        sys.exit(f"add_resistor_layers: no cell {options.cell} in {options.gds}")
    dbu = layout.dbu
    print(f"add_resistor_layers: reading {options.gds}, cell {top.name}", flush=True)

    # Find the bodies
    blocked = region(layout, top, SALBLOCK)
    found = bodies(layout, top, options.rhigh_cells, options.all_rhigh)
    for kind in found:
        found[kind] = found[kind].merged().interacting(blocked)
    print(f"add_resistor_layers: {found['rppd'].count()} rppd and {found['rhigh'].count()} rhigh bodies", flush=True)
    if found["rppd"].is_empty() and found["rhigh"].is_empty():
        print("add_resistor_layers: no resistor, nothing added", flush=True)

    # Grow the covers
    poly = (region(layout, top, POLY) + region(layout, top, POLYRES)).merged()
    extblock = cover(poly, found["rppd"] + found["rhigh"], dbu)
    nsd = cover(poly, found["rhigh"], dbu) if not found["rhigh"].is_empty() else db.Region()

    # Check them against pSD
    problems = 0
    if not (stray := found["rppd"] & nsd).is_empty():
        print(f"add_resistor_layers: error: the nSD of an rhigh covers an rppd at {where(stray, dbu)}; move the two apart", flush=True)
        problems += 1
    psd = region(layout, top, PSD).merged()
    if not nsd.is_empty() and not (differ := psd.interacting(found["rhigh"]) ^ nsd).is_empty():
        print(f"add_resistor_layers: warning: pSD and the new nSD differ at {where(differ, dbu)} (rule Rhi.b); "
              "keep other p+ shapes 0.31 um or more from the rhigh", flush=True)

    # Add the layers in the top cell
    for layer, shapes in ((EXTBLOCK, extblock), (NSD, nsd)):
        if not shapes.is_empty():
            top.shapes(layout.layer(*layer)).insert(shapes)
    print(f"add_resistor_layers: added {extblock.count()} EXTBlock and {nsd.count()} nSD polygons", flush=True)

    # Write the result
    output = options.output or options.gds
    layout.write(output)
    print(f"add_resistor_layers: wrote {output}", flush=True)
    sys.exit(1 if problems else 0)


if __name__ == "__main__":
    main()
