#!/usr/bin/env python3
"""Picture of col_core: the whole column beside two of its parts at full scale, or one window of a cell."""

import argparse
import os

import klayout.db as db
import klayout.lay as lay

parser = argparse.ArgumentParser(description=__doc__)
parser.add_argument("gds")
parser.add_argument("png")
parser.add_argument("--cell", default="col_core")
parser.add_argument("--window", help="x0,y0,x1,y1 in um: draw only this part of the cell, at full scale")
parser.add_argument("--scale", type=float, default=8.0, help="pixels per um of the full-scale parts")
args = parser.parse_args()

layout = db.Layout()
layout.read(args.gds)
core = layout.cell(args.cell)
whole = core.dbbox()
sheet = layout.create_cell("sheet")

if args.window:
    part = db.DBox(*(float(value) for value in args.window.split(",")))
    clipped = layout.cell(layout.clip(core.cell_index(), part))
    sheet.insert(db.DCellInstArray(clipped.cell_index(), db.DTrans(-part.left, -part.bottom)))
else:
    # the comparator and straps at the bottom, and the ramp line, the landings and the array's foot
    height = 92.0
    parts = [db.DBox(whole.left, 0.0, whole.right, height), db.DBox(whole.left, 70.0, whole.right, 70.0 + height)]
    shrink = height / whole.height()
    sheet.insert(db.DCellInstArray(core.cell_index(), db.DCplxTrans(shrink, 0, False, 0, 0)))
    x = whole.width() * shrink + 4.0
    for part in parts:
        clipped = layout.cell(layout.clip(core.cell_index(), part))
        sheet.insert(db.DCellInstArray(clipped.cell_index(), db.DTrans(x - part.left, -part.bottom)))
        x += part.width() + 4.0

view = lay.LayoutView()
view.show_layout(layout, False)
properties = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "klayout", "tech",
                          "sg13g2.lyp")
if os.path.exists(properties):
    view.load_layer_props(properties)
view.select_cell(sheet.cell_index(), 0)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
area = sheet.dbbox().enlarged(1.0, 1.0)
view.zoom_box(area)
view.save_image(args.png, int(area.width() * args.scale), int(area.height() * args.scale))
