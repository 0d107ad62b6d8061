"""Render the core GDS into a small PNG for the README.

Run from the project root as: $PYTHON_EXE scripts/layout_png.py [GDS [PNG]]
"""
import os
import sys

import klayout.lay as lay

gds = sys.argv[1] if len(sys.argv) > 1 else "build/layout/tac_core.gds"
png = sys.argv[2] if len(sys.argv) > 2 else "doc/tac_core_layout.png"
layers = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")

view = lay.LayoutView()
view.load_layout(gds, False)
view.load_layer_props(layers)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.zoom_fit()
view.max_hier()

# Implants and markers cover the devices, so only wells, diffusion, poly
# and the metals are drawn.
shown = {"NWell", "Activ", "GatPoly", "Metal1", "Metal2", "Metal3", "Metal4",
         "Metal5", "TopMetal1", "TopMetal2", "MIM"}
iterator = view.begin_layers()
while not iterator.at_end():
    node = iterator.current()
    node.visible = node.name.split(".")[0] in shown and node.source_datatype == 0
    iterator.next()

# the picture keeps the aspect of the cell, 1000 pixels wide
top = view.cellview(0).layout().top_cell()
extent = top.dbbox().enlarged(5.0, 5.0)
height = round(1000 * extent.height() / extent.width())
view.save_image_with_options(png, 1000, height, 1, 1, 0, extent, False)
print(f"wrote {png}, {os.path.getsize(png)} bytes")
