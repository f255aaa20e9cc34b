# run as: klayout -zz -rd gds=GDS -rd lyp=LYP -rd png=PNG -r blocks/flow/picture.py
import sys

import pya

WIDTH = 1000
SHOWN = {"nwell.drawing", "diff.drawing", "poly.drawing", "li1.drawing", "met1.drawing", "met2.drawing",
         "met3.drawing", "met4.drawing", "met5.drawing", "prBoundary.boundary"}

view = pya.LayoutView()
view.load_layout(gds, True)
view.load_layer_props(lyp)
view.max_hier()

# The kit's layer table has a few hundred entries. Only the layers that show cells and routing stay visible.
for layer in view.each_layer():
    layer.visible = layer.name.split(" - ")[0] in SHOWN

layout = view.active_cellview().layout()
top = layout.top_cell()
if top is None:
    sys.exit(f"picture: {gds} has no single top cell")
box = top.dbbox()
height = round(WIDTH * box.height() / box.width())
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.zoom_box(box.enlarged(box.width() * 0.01, box.height() * 0.01))
view.save_image(png, WIDTH, height)
