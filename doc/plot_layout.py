"""Render the core layout to doc/aitenna_core.png (run after make layout, with $PYTHON_EXE)."""

import os
import sys

import klayout.db as db
import klayout.lay as lay

root = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
gds = os.path.join(root, "build", "layout", "aitenna_core.gds")
png = os.path.join(root, "doc", "aitenna_core.png")
properties = os.path.join(os.environ["PDK_ROOT"], "sky130A", "libs.tech", "klayout", "tech", "sky130A.lyp")

if not os.path.exists(gds):
    sys.exit(f"no layout at {gds}; run make layout first")

# layers shown: diffusion, poly, local interconnect, metals 1 to 4, MIM and deep n-well
shown = {(65, 20), (66, 20), (67, 20), (68, 20), (69, 20), (70, 20), (71, 20), (89, 44), (64, 18), (64, 20), (66, 13)}

view = lay.LayoutView()
view.load_layout(gds, True)
view.load_layer_props(properties)
view.max_hier()
iterator = view.begin_layers()
while not iterator.at_end():
    node = iterator.current()
    node.visible = (node.source_layer, node.source_datatype) in shown
    iterator.next()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.zoom_fit()
print(f"rendering {gds}")
view.save_image(png, 1200, 760)
print(f"wrote {png}")
