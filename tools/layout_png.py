import os
import sys

import klayout.db as db
import klayout.lay as lay

if len(sys.argv) != 3:
    sys.exit("usage: layout_png.py LAYOUT.gds IMAGE.png")
source, image = sys.argv[1:]
if not os.path.isfile(source):
    sys.exit(f"{source}: no such layout")

layout = db.Layout()
layout.read(source)
tops = layout.top_cells()
if len(tops) != 1:
    sys.exit(f"{source}: {len(tops)} top cells, one expected")

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.load_layout(source, True)
properties = os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp")
if not os.path.isfile(properties):
    sys.exit(f"{properties}: no layer properties")
view.load_layer_props(properties)
view.max_hier()
view.zoom_fit()

box = tops[0].dbbox()
width = 1200
height = max(200, round(width * box.height() / box.width()))
view.save_image(image, width, height)
print(f"{image}: {tops[0].name}, {box.width():.2f} x {box.height():.2f} um")
