#!/usr/bin/env python3
"""Renders the drawn column to a PNG, cut into side-by-side pieces so that the tall strip stays readable."""

import argparse
import os
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

PIECES = 4
GAP = 1.5  # um between pieces
PIXELS_PER_UM = 30


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds", type=Path)
    parser.add_argument("png", type=Path)
    args = parser.parse_args()

    layout = db.Layout()
    layout.read(str(args.gds))
    column = layout.cell("agoram_column")
    box = column.dbbox()

    # pieces from the bottom (periphery) left to the top of the array right
    sheet = layout.create_cell("sheet")
    step = box.height() / PIECES
    for k in range(PIECES):
        cut = db.DBox(box.left, box.bottom + k * step, box.right, box.bottom + (k + 1) * step)
        piece = layout.clip(column.cell_index(), cut.to_itype(layout.dbu))
        shift = db.DTrans(k * (box.width() + GAP), -k * step)
        sheet.insert(db.DCellInstArray(piece, shift))

    save_png(layout, sheet, args.png, PIXELS_PER_UM)


def save_png(layout, cell, png, pixels_per_um):
    """Draw cell of layout with the kit's layer colours on white, text hidden."""
    view = lay.LayoutView()
    index = view.create_layout(True)
    view.cellview(index).layout().assign(layout)
    view.cellview(index).cell = view.cellview(index).layout().cell(cell.name)
    props = Path(os.environ["PDK_ROOT"]) / "sky130A/libs.tech/klayout/tech/sky130A.lyp"
    view.load_layer_props(str(props))
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")

    extent = cell.dbbox().enlarged(0.3, 0.3)
    view.zoom_box(extent)
    width = round(extent.width() * pixels_per_um)
    height = round(extent.height() * pixels_per_um)
    png.parent.mkdir(parents=True, exist_ok=True)
    view.save_image_with_options(str(png), width, height, 0, 0, 0, extent, False)


if __name__ == "__main__":
    main()
