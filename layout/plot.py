import os
import sys

import pya

source = os.environ.get("CORE_GDS", "build/gds/core.gds")
target = os.environ.get("CORE_PNG", "doc/core_layout.png")
width = int(os.environ.get("CORE_PNG_WIDTH", "1000"))
box = os.environ.get("CORE_PNG_BOX")

view = pya.LayoutView()
view.load_layout(source, "sg13g2")
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")

# routing layers only, so the straps read clearly
shown = {(1, 0), (5, 0), (8, 0), (10, 0), (30, 0), (50, 0), (67, 0), (126, 0), (31, 0), (128, 0)}
for layer in view.each_layer():
    layer.visible = (layer.source_layer, layer.source_datatype) in shown

if box:
    x1, y1, x2, y2 = (float(value) for value in box.split(","))
    view.zoom_box(pya.DBox(x1, y1, x2, y2))
else:
    view.zoom_fit()
bounds = view.box()
height = int(width * bounds.height() / bounds.width())
view.save_image(target, width, height)
print(f"{target}: {width} x {height}", file=sys.stderr)
