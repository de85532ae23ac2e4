"""Layout input for the rule checks."""

import argparse
import os
import sys

import klayout.db as db

GDS_HEADER = b"\x00\x06\x00\x02"
GZIP_HEADER = b"\x1f\x8b"


class LayoutError(Exception):
    pass


def load(path, cell_name, tag):
    # Reject anything that does not start like a GDS stream
    if not os.path.isfile(path):
        raise LayoutError(f"GDS file not found: {path}")
    try:
        with open(path, "rb") as handle:
            head = handle.read(len(GDS_HEADER))
    except OSError as error:
        raise LayoutError(f"cannot open {path}: {error}") from None
    if not (head.startswith(GDS_HEADER) or head.startswith(GZIP_HEADER)):
        raise LayoutError(f"{path} is not a GDS stream")

    # Read the whole stream
    print(f"{tag}: reading {path}", flush=True)
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise LayoutError(f"cannot read {path}: {error}") from None

    # Pick the cell
    if cell_name:
        cell = layout.cell(cell_name)
        if cell is None:
            raise LayoutError(f"no cell named {cell_name} in {path}")
    else:
        tops = layout.top_cells()
        if not tops:
            raise LayoutError(f"no top cell in {path}")
        if len(tops) > 1:
            names = ", ".join(sorted(top.name for top in tops))
            raise LayoutError(f"{path} has {len(tops)} top cells ({names}), give the cell name")
        cell = tops[0]

    # Flatten the cell in place
    print(f"{tag}: flattening {cell.name} (database unit {layout.dbu:g} um)", flush=True)
    cell.flatten(True)
    return layout, cell


def shapes(layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index))


def layer_regions(layout, cell, required, optional=None):
    """Regions of named layers, refusing a cell that has nothing on a required one."""
    # Read each layer in the flattened cell
    named = {**required, **(optional or {})}
    regions = {name: shapes(layout, cell, layer) for name, layer in named.items()}

    # Name every required layer left empty, since an empty layer would pass any rule
    missing = [f"{name} ({layer[0]}/{layer[1]})" for name, layer in required.items() if regions[name].is_empty()]
    if missing:
        noun = "layer" if len(missing) == 1 else "layers"
        raise LayoutError(f"cell {cell.name} has no shapes on the required {noun} {', '.join(missing)}")
    return regions


def to_dbu(layout, microns):
    units = microns / layout.dbu
    whole = round(units)
    if abs(units - whole) > 1e-6:
        raise LayoutError(f"{microns} um is not a whole number of database units ({layout.dbu:g} um)")
    return whole


def box_text(box, dbu):
    area = box.to_dtype(dbu)
    return f"({area.left:.3f}, {area.bottom:.3f})-({area.right:.3f}, {area.top:.3f})"


def main(tag, check, description):
    parser = argparse.ArgumentParser(prog=f"{tag}.py", description=description)
    parser.add_argument("gds", help="GDS file of the drawn cell")
    parser.add_argument("cell", nargs="?", help="cell to check (default: the single top cell)")
    options = parser.parse_args()

    # Any failure exits 2, so that a crash is never read as a violation count
    try:
        total = check(options.gds, options.cell)
    except LayoutError as error:
        print(f"{tag}: error: {error}", file=sys.stderr)
        return 2
    except Exception as error:
        print(f"{tag}: error: check failed on {options.gds}: {error!r}", file=sys.stderr)
        return 2
    return 1 if total else 0
