"""Draws a cell of a GDS file to a PNG in the kit's layer colours; it wrote doc/first_stage_layout.png.

    $PYTHON_EXE doc/layout_plot.py build/gds/first_stage.gds first_stage doc/first_stage_layout.png
"""

import os
import sys

import klayout.lay as lay

WIDTH = 400

gds, cell, png = sys.argv[1:4]
view = lay.LayoutView()
index = view.load_layout(gds, True)
view.load_layer_props(os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"))
cellview = view.cellview(index)
cellview.cell = cellview.layout().cell(cell)
view.set_config("text-visible", "false")
view.max_hier()
view.zoom_fit()
box = cellview.cell.dbbox()
view.save_image(png, WIDTH, int(WIDTH * box.height() / box.width()))
