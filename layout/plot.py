# ============================================================================
# plot.py  -  small PNG of a drawn cell for the README
# ============================================================================
# Run by make layout-png with the klayout module's Python; it reads the built
# GDS and writes doc/img/CELL.png, which is committed.

import os
import sys

import klayout.lay as lay

cell, gds, png = sys.argv[1:4]
layers = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.load_layout(gds, True)
view.load_layer_props(layers)
view.select_cell_path([view.cellview(0).layout().cell(cell).cell_index()], 0)
view.max_hier()
view.zoom_fit()
view.save_image(png, 640, 800)
