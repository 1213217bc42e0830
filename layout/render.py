# Layout picture
import os
import sys

import pya

# Take the cell from -rd cell=NAME, the first integrator by default
name = globals().get("cell", "integrator1")
root = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
layout_file = os.path.join(root, "build", "gds", f"{name}.gds")
image_file = os.path.join(root, "doc", f"{name}_layout.png")
properties = os.path.join(os.environ.get("PDK_ROOT", ""), "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp")

# Check the inputs
for path in (layout_file, properties):
    if not os.path.exists(path):
        print(f"error: there is no file {path}", file=sys.stderr)
        sys.exit(1)

# Open the layout with the kit's colours
print(f"reading {layout_file}", flush=True)
view = pya.LayoutView()
view.load_layout(layout_file, True)
view.load_layer_props(properties)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")

# Hide the implants, so that the metal stays readable
for layer in view.each_layer():
    if layer.source_layer in (14, 31, 40, 126):
        layer.visible = False
view.zoom_fit()

# Write a small picture in the layout's proportions
box = view.active_cellview().cell.bbox()
width = 900
height = max(200, round(width * box.height() / max(box.width(), 1)))
view.save_image(image_file, width, height)
print(f"wrote {image_file}", flush=True)
