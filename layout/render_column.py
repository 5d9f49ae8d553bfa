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

    view = lay.LayoutView()
    view.load_layout(str(args.gds), True)
    view.active_cellview().layout().assign(layout)
    view.active_cellview().cell = view.active_cellview().layout().cell("sheet")
    props = Path(os.environ["PDK_ROOT"]) / "sky130A/libs.tech/klayout/tech/sky130A.lyp"
    view.load_layer_props(str(props))
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")

    extent = sheet.dbbox().enlarged(0.3, 0.3)
    view.zoom_box(extent)
    width = round(extent.width() * PIXELS_PER_UM)
    height = round(extent.height() * PIXELS_PER_UM)
    args.png.parent.mkdir(parents=True, exist_ok=True)
    view.save_image_with_options(str(args.png), width, height, 0, 0, 0, extent, False)


if __name__ == "__main__":
    main()
