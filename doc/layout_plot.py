"""Generates a PNG of a GDS cell's drawn layers: layout_plot.py GDS CELL PNG [WIDTH_PX].

Runs with $PYTHON_EXE (the klayout module) or as klayout -zz -r doc/layout_plot.py with -rd gds=, cell=, png=.
Only the layers that show the devices and their wiring are drawn, each in a fixed colour, so a
plot reads the same from block to block.
"""

import sys

import klayout.db as db
import klayout.lay as lay

# (layer, datatype, name, colour, stipple, drawn as an outline)
LAYERS = [
    (31, 0, "NWell", 0x8c6d1f, 1, False),
    (1, 0, "Activ", 0x2e9c3a, 0, False),
    (14, 0, "pSD", 0xb08fc7, 1, True),
    (5, 0, "GatPoly", 0xd62728, 0, False),
    (6, 0, "Cont", 0x000000, 0, False),
    (8, 0, "Metal1", 0x1f5fa8, 5, False),
    (10, 0, "Metal2", 0xe0a800, 5, False),
    (30, 0, "Metal3", 0x7b3fa0, 5, False),
    (50, 0, "Metal4", 0x17becf, 5, False),
    (67, 0, "Metal5", 0x7f7f7f, 1, True),
    (36, 0, "MIM", 0xff7f0e, 1, True),
    (126, 0, "TopMetal1", 0x8b4513, 1, True),
]


def plot(gds, cell_name, png, width=1400):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    index = view.load_layout(gds, False)
    layout = view.cellview(index).layout()
    cell = layout.cell(cell_name)
    if cell is None:
        raise SystemExit(f"{gds} holds no cell {cell_name}")
    view.select_cell(cell.cell_index(), index)
    view.clear_layers()

    for number, datatype, name, colour, stipple, outline in LAYERS:
        node = lay.LayerPropertiesNode()
        node.source = f"{number}/{datatype}@{index + 1}"
        node.name = name
        node.fill_color = colour
        node.frame_color = colour
        node.dither_pattern = stipple
        node.transparent = outline
        node.width = 2 if outline else 1
        view.insert_layer(view.end_layers(), node)

    view.max_hier()
    box = cell.dbbox()
    view.zoom_box(box.enlarged(0.5, 0.5))
    height = max(200, int(width * (box.height() + 1) / (box.width() + 1)))
    view.save_image_with_options(png, width, height, 0, 0, 0, db.DBox(), False)


if __name__ == "__main__":
    names = globals()
    if "gds" in names and "png" in names:
        plot(gds, cell, png)
    elif len(sys.argv) in (4, 5):
        plot(sys.argv[1], sys.argv[2], sys.argv[3], *map(int, sys.argv[4:]))
    else:
        raise SystemExit("usage: layout_plot.py GDS CELL PNG [WIDTH_PX]")
