#!/usr/bin/env python3
"""Three abutted col_core columns in a top cell col_array3, with the core's ports copied to the top."""

import argparse

import klayout.db as db

PITCH = 24.0
COLUMNS = 3
PER_COLUMN = ("pix", "cmp")

parser = argparse.ArgumentParser(description=__doc__)
parser.add_argument("core_gds")
parser.add_argument("--output", required=True)
args = parser.parse_args()

layout = db.Layout()
layout.read(args.core_gds)
core = layout.cell("col_core")
top = layout.create_cell("col_array3")

for column in range(COLUMNS):
    top.insert(db.DCellInstArray(core.cell_index(), db.DTrans(column * PITCH, 0.0)))

# port labels: one set of shared nets, and the per-column ones numbered
for layer in layout.layer_indexes():
    if layout.get_info(layer).datatype != 25:
        continue
    for shape in core.shapes(layer).each():
        if not shape.is_text():
            continue
        text = shape.dtext
        if text.string in PER_COLUMN:
            for column in range(COLUMNS):
                moved = text.moved(db.DVector(column * PITCH, 0.0))
                moved.string = f"{text.string}{column}"
                top.shapes(layer).insert(moved)
        elif text.string not in ("inp", "inn", "dp", "dn"):
            top.shapes(layer).insert(text)

layout.write(args.output)
