"""Render a GDS to a PNG with KLayout's LayoutView, for the design notes (the GDS is never committed).

Run: klayout -zz -r layout/render_png.py -rd gds=build/gds/tlquad.gds -rd png=doc/img/tlquad.png
The kit's layer properties colour the layers; the view fits the whole top cell.
"""

import os
import sys

import pya

gds = globals().get("gds")
png = globals().get("png")
width = int(globals().get("width", "1200"))
if not gds or not png:
    sys.exit("render_png.py: give -rd gds=FILE.gds -rd png=FILE.png")
if not os.path.isfile(gds):
    sys.exit(f"render_png.py: {gds}: no such GDS")
lyp = os.path.join(os.environ.get("PDK_ROOT", ""), "sky130A/libs.tech/klayout/tech/sky130A.lyp")
if not os.path.isfile(lyp):
    sys.exit(f"render_png.py: {lyp}: no layer properties (PDK_ROOT)")

view = pya.LayoutView()
view.load_layout(gds, True)
view.load_layer_props(lyp)
view.max_hier()
view.zoom_fit()
layout = view.cellview(0).layout()
top = view.cellview(0).cell
box = top.dbbox()
height = max(200, int(width * box.height() / max(box.width(), 1e-9)))
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.save_image(png, width, height)
print(f"render_png.py: {png} ({width} x {height} px) of {top.name}, {box.width():.1f} x {box.height():.1f} um")
