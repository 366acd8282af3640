#!/usr/bin/env python3
# Renders the drawn core to a PNG with the kit's layer colours: png.py GDS PNG [x1 y1 x2 y2]
import sys

import klayout.lay as lay

LYP = "/opt/pdk/sky130A/libs.tech/klayout/tech/sky130A.lyp"

gds, png = sys.argv[1], sys.argv[2]
view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.load_layout(gds, True)
view.load_layer_props(LYP)
view.max_hier()
if len(sys.argv) == 7:
    import klayout.db as db
    view.zoom_box(db.DBox(*(float(v) for v in sys.argv[3:7])))
    view.save_image(png, 1600, 1000)
else:
    view.zoom_fit()
    view.save_image(png, 1200, 560)
