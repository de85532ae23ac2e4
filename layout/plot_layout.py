#!/usr/bin/env python3
"""Layout picture for the docs."""

import argparse
import os
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

ROOT = Path(__file__).resolve().parent.parent
LIMIT_BYTES = 150_000


def main():
    parser = argparse.ArgumentParser(description="Draw build/layout/CELL.gds into doc/layout_CELL.png with the kit's layer colours.")
    parser.add_argument("cell", help="cell name, such as hiprim_comparator")
    parser.add_argument("--width", type=int, default=1000, help="picture width in pixels (default 1000)")
    options = parser.parse_args()

    gds = ROOT / "build" / "layout" / f"{options.cell}.gds"
    png = ROOT / "doc" / f"layout_{options.cell}.png"
    properties = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "klayout" / "tech" / "sg13g2.lyp"
    if not gds.exists():
        sys.exit(f"plot_layout: {gds} is missing; build the layout first")
    print(f"plot_layout: reading {gds}", flush=True)

    # Open the cell with every level of the hierarchy shown
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.load_layout(str(gds), True)
    view.load_layer_props(str(properties))
    layout = view.cellview(0).layout()
    top = layout.cell(options.cell) or layout.top_cell()
    view.select_cell(top.cell_index(), 0)
    view.max_hier()
    view.zoom_fit()

    # Keep the picture's shape, and shrink it until it fits the size limit
    box = top.dbbox()
    width = options.width
    while True:
        height = max(1, round(width * box.height() / box.width()))
        png.parent.mkdir(exist_ok=True)
        view.save_image(str(png), width, height)
        size = png.stat().st_size
        print(f"plot_layout: {width} x {height} px, {size} bytes", flush=True)
        if size <= LIMIT_BYTES or width <= 300:
            break
        width = int(width * 0.8)

    if size > LIMIT_BYTES:
        sys.exit(f"plot_layout: {png} is still {size} bytes")
    print(f"plot_layout: wrote {png} ({box.width():.2f} x {box.height():.2f} um)", flush=True)


if __name__ == "__main__":
    main()
