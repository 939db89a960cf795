"""Draws a layout to a PNG with the kit's layer colours (KLayout in batch mode):
  klayout -b -r tools/layout_png.py -rd gds=build/layout/front.gds -rd png=doc/img/front_layout.png
The picture shows every layer of the flattened cell, as the kit's layer properties colour them."""
import os
import sys

import pya

gds = globals().get("gds") or sys.exit("layout_png: give -rd gds=FILE")
png = globals().get("png") or sys.exit("layout_png: give -rd png=FILE")
width = int(globals().get("width", 900))
lyp = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp")
if not os.path.exists(gds):
    sys.exit(f"layout_png: no layout {gds}")

view = pya.LayoutView()
view.load_layout(gds)
view.load_layer_props(lyp)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.zoom_fit()
box = view.active_cellview().cell.dbbox()
height = max(200, int(width * box.height() / box.width()))
view.save_image(png, width, height)
print(f"layout_png: {png} ({width} x {height} px) from {gds}")
