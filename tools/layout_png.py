# klayout -b -r tools/layout_png.py -rd gds=GDS -rd png=PNG [-rd lyp=FILE -rd width=PX -rd text=false -rd max_bytes=N]

import os
import sys

import pya

gds = globals().get("gds") or sys.exit("layout_png: give -rd gds=FILE")
png = globals().get("png") or sys.exit("layout_png: give -rd png=FILE")
width = int(globals().get("width", 900))
lyp = globals().get("lyp") or os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "tech",
                                           "sg13g2.lyp")
for path in (gds, lyp):
    if not os.path.exists(path):
        sys.exit(f"layout_png: no file {path}")

view = pya.LayoutView()
view.load_layout(gds)
view.load_layer_props(lyp)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", globals().get("text", "true"))
view.zoom_fit()
box = view.active_cellview().cell.dbbox()
height = max(200, int(width * box.height() / box.width()))
view.save_image(png, width, height)
size = os.path.getsize(png)
if size > int(globals().get("max_bytes", size)):
    sys.exit(f"layout_png: {png} is {size} bytes, over {max_bytes}")
print(f"layout_png: {png} ({width} x {height} px, {size} bytes) from {gds}")
