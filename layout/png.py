#!/usr/bin/env python3
"""Render a GDS to a small PNG with the kit's layer colours."""

import argparse
import os

import klayout.lay as lay

parser = argparse.ArgumentParser(description=__doc__)
parser.add_argument("gds")
parser.add_argument("png")
parser.add_argument("--width", type=int, default=400)
parser.add_argument("--height", type=int, default=1400)
parser.add_argument("--box", help="x0,y0,x1,y1 in um, default: the whole cell")
args = parser.parse_args()

view = lay.LayoutView()
view.load_layout(args.gds, True)
properties = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp")
if os.path.exists(properties):
    view.load_layer_props(properties)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
if args.box:
    import klayout.db as db
    view.zoom_box(db.DBox(*map(float, args.box.split(","))))
else:
    view.zoom_fit()
view.save_image(args.png, args.width, args.height)
