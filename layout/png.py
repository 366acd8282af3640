#!/usr/bin/env python3
# Renders drawn blocks to a PNG with the kit's layer colours: png.py PNG GDS [GDS ...]
# Several blocks are placed side by side, bottoms aligned, 20 um apart.
import sys

import klayout.db as db
import klayout.lay as lay

LYP = "/opt/pdk/sky130A/libs.tech/klayout/tech/sky130A.lyp"
GAP = 20.0

png, sources = sys.argv[1], sys.argv[2:]
layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell("blocks")
x = 0.0
for path in sources:
    part = db.Layout()
    part.read(path)
    cell = layout.create_cell(part.top_cell().name)
    cell.copy_tree(part.top_cell())
    box = cell.dbbox()
    top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(x - box.left, -box.bottom)))
    x += box.width() + GAP
merged = "build/gds/blocks_png.gds"
layout.write(merged)

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.load_layout(merged, True)
view.load_layer_props(LYP)
view.max_hier()
view.zoom_fit()
view.save_image(png, 1200, 560 if len(sources) == 1 else 700)
