"""Render a drawn cell to doc/CELL.png (run after make layout, with $PYTHON_EXE; the cell defaults to the core)."""

import os
import sys

import klayout.db as db
import klayout.lay as lay

root = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
cell = sys.argv[1] if len(sys.argv) > 1 else "aitenna_core"
gds = os.path.join(root, "build", "layout", f"{cell}.gds")
png = os.environ.get("LAYOUT_PNG", os.path.join(root, "doc", f"{cell}.png"))
properties = os.path.join(os.environ["PDK_ROOT"], "sky130A", "libs.tech", "klayout", "tech", "sky130A.lyp")

if not os.path.exists(gds):
    sys.exit(f"no layout at {gds}; run make layout first")

# layers shown: diffusion, poly, local interconnect, metals 1 to 4, MIM and deep n-well, with
# m5 (the core's vss plane and upper C_C plates, the bias's plate straps) in outline only
shown = {(65, 20), (66, 20), (67, 20), (68, 20), (69, 20), (70, 20), (71, 20), (89, 44), (64, 18), (64, 20), (66, 13)}
outlined = {(72, 20)}

view = lay.LayoutView()
view.load_layout(gds, True)
view.load_layer_props(properties)
view.max_hier()

# merge the outlined layers, so that each shows as one shape and not as the tiles Magic wrote
layout = view.cellview(0).layout()
top = layout.top_cell()
for layer, datatype in outlined:
    index = layout.find_layer(layer, datatype)
    if index is None:
        continue
    merged = db.Region(top.begin_shapes_rec(index)).merged()
    for cell in layout.each_cell():
        cell.shapes(index).clear()
    top.shapes(index).insert(merged)

# show the chosen layers, the outlined ones without fill
iterator = view.begin_layers()
while not iterator.at_end():
    node = iterator.current()
    layer = (node.source_layer, node.source_datatype)
    node.visible = layer in shown or layer in outlined
    if layer in outlined:
        node.dither_pattern = 1
        node.width = 2
    iterator.next()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.zoom_fit()
print(f"rendering {gds}")
view.save_image(png, 1200, 760)
print(f"wrote {png}")
