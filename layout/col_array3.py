#!/usr/bin/env python3
"""Three abutted col_core columns in a top cell col_array3, with the core's ports copied to the top."""

import argparse
import sys

import klayout.db as db

PITCH = 24.0
COLUMNS = 3
PER_COLUMN = ("pix", "cmp")
SHARED = ("vdd", "vss", "vddl", "vss_quiet", "vbp", "vbpc", "ramp", "az", "azb")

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

# port labels: the shared nets once, the per-column ones numbered; probe labels stay in the core
found = set()
for layer in layout.layer_indexes():
    if layout.get_info(layer).datatype != 25:
        continue
    for shape in core.shapes(layer).each():
        if not shape.is_text():
            continue
        text = shape.dtext
        found.add(text.string)
        if text.string in PER_COLUMN:
            for column in range(COLUMNS):
                moved = text.moved(db.DVector(column * PITCH, 0.0))
                moved.string = f"{text.string}{column}"
                top.shapes(layer).insert(moved)
        elif text.string in SHARED:
            top.shapes(layer).insert(text)

missing = sorted(set(PER_COLUMN + SHARED) - found)
if missing:
    sys.exit(f"col_array3: col_core has no label for {', '.join(missing)}")
layout.write(args.output)
