"""Draws the routed sequencer's GDS to a small PNG with the flow platform's layer colours (KLayout in batch mode).

    klayout -b -r tools/seq_layout_png.py -rd gds=WORK/results/ihp-sg13g2/seq/base/6_final.gds -rd png=doc/img/seq_layout.png
"""
import os
import sys

import pya

gds = globals().get("gds") or sys.exit("seq_layout_png: give -rd gds=FILE")
png = globals().get("png") or sys.exit("seq_layout_png: give -rd png=FILE")
width = int(globals().get("width", 640))
flow = os.environ.get("FLOW_HOME", "/opt/orfs/flow")
lyp = os.path.join(flow, "platforms", "ihp-sg13g2", "sg13g2.lyp")
for path in (gds, lyp):
    if not os.path.exists(path):
        sys.exit(f"seq_layout_png: no file {path}")

view = pya.LayoutView()
view.load_layout(gds)
view.load_layer_props(lyp)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.zoom_fit()
box = view.active_cellview().cell.dbbox()
height = max(200, int(width * box.height() / box.width()))
view.save_image(png, width, height)
size = os.path.getsize(png)
if size > 100_000:
    sys.exit(f"seq_layout_png: {png} is {size} bytes, over 100 kB")
print(f"seq_layout_png: {png} ({width} x {height} px, {size} bytes) from {gds}")
