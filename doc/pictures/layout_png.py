"""PNG of a cell from its GDS, with the kit's layer colours.

usage: layout_png.py GDS CELL PNG [SIZE]

SIZE is the longer side in pixels, 800 by default.
"""

import os
import sys

import klayout.lay as lay


def main(arguments):
    if len(arguments) not in (3, 4):
        sys.exit(__doc__.strip())
    gds, cell, png = arguments[:3]
    size = int(arguments[3]) if len(arguments) == 4 else 800
    if not os.path.isfile(gds):
        sys.exit(f"layout_png: no GDS at {gds}")
    properties = os.path.join(os.environ["PDK_ROOT"], "sky130A", "libs.tech", "klayout", "tech", "sky130A.lyp")

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    index = view.load_layout(gds, True)
    layout = view.cellview(index).layout()
    if not layout.has_cell(cell):
        sys.exit(f"layout_png: no cell {cell} in {gds}")
    view.cellview(index).cell = layout.cell(cell)
    view.load_layer_props(properties)
    view.max_hier()
    view.zoom_fit()

    box = layout.cell(cell).dbbox()
    scale = size / max(box.width(), box.height())
    view.save_image(png, max(1, round(box.width() * scale)), max(1, round(box.height() * scale)))


if __name__ == "__main__":
    main(sys.argv[1:])
