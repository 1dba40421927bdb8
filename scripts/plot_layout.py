#!/usr/bin/env python3
# Picture of the built core layout, with the kit's layer colours
import argparse
import os
import sys

import klayout.db as db
import klayout.lay as lay

parser = argparse.ArgumentParser()
parser.add_argument("gds", nargs="?", default="build/gds/scupl_core.gds")
parser.add_argument("png", nargs="?", default="doc/plots/scupl_core_layout.png")
parser.add_argument("--cell", default="scupl_core")
parser.add_argument("--width", type=int, default=900)
arguments = parser.parse_args()

if not os.path.isfile(arguments.gds):
    sys.exit(f"no layout at {arguments.gds}, run make layout first")

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
index = view.load_layout(arguments.gds)
layout = view.cellview(index).layout()
if not layout.has_cell(arguments.cell):
    sys.exit(f"{arguments.gds} has no cell {arguments.cell}")
view.select_cell(layout.cell(arguments.cell).cell_index(), index)
properties = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp")
if os.path.isfile(properties):
    view.load_layer_props(properties)
view.max_hier()
view.zoom_fit()
box = layout.cell(arguments.cell).dbbox()
height = int(arguments.width * box.height() / box.width())
os.makedirs(os.path.dirname(arguments.png) or ".", exist_ok=True)
view.save_image(arguments.png, arguments.width, height)
print(f"wrote {arguments.png}, {box.width():.1f} x {box.height():.1f} um")
