#!/usr/bin/env python3
"""Renders the drawn periphery leaves side by side on one sheet, with the column for scale."""

import argparse
from pathlib import Path

import klayout.db as db

from render_column import save_png

GAP = 4.0  # um between leaves
PIXELS_PER_UM = 8


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("png", type=Path)
    parser.add_argument("gds", type=Path, nargs="+", help="one GDS a leaf, drawn left to right")
    args = parser.parse_args()

    sheet_layout = db.Layout()
    sheet_layout.dbu = 0.001
    sheet = sheet_layout.create_cell("sheet")
    x = 0.0
    for path in args.gds:
        leaf = db.Layout()
        leaf.read(str(path))
        top = leaf.top_cell()
        copy = sheet_layout.create_cell(top.name)
        copy.copy_tree(top)
        box = copy.dbbox()
        sheet.insert(db.DCellInstArray(copy.cell_index(), db.DTrans(x - box.left, -box.bottom)))
        x += box.width() + GAP

    save_png(sheet_layout, sheet, args.png, PIXELS_PER_UM)


if __name__ == "__main__":
    main()
