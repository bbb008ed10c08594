#!/usr/bin/env python3
"""Draws layouts side by side into a PNG for the docs.

Usage: $PYTHON_EXE tools/layout_png.py OUT.png GDS [GDS ...]
The picture is generated from build/layout/*.gds; it is committed only as an illustration.
"""

import os
import sys

import klayout.db as db
import klayout.lay as lay

WIDTH, HEIGHT = 1400, 620
GAP_UM = 12.0

# drawing layers only, so the picture stays readable
SHOWN = {(64, 20), (65, 20), (66, 20), (67, 20), (68, 20), (69, 20), (70, 20), (71, 20),
         (66, 44), (67, 44), (68, 44), (75, 20), (89, 44), (70, 44), (71, 44)}


def main():
    target, sources = sys.argv[1], sys.argv[2:]
    if not sources:
        raise SystemExit("layout_png: no GDS given")

    # one layout with every cell placed in a row
    merged = db.Layout()
    merged.dbu = 0.001
    top = merged.create_cell("picture")
    x = 0.0
    for path in sources:
        part = db.Layout()
        part.read(path)
        cell = part.top_cell()
        copy = merged.create_cell(cell.name)
        copy.copy_tree(cell)
        box = copy.dbbox()
        top.insert(db.DCellInstArray(copy.cell_index(), db.DTrans(x - box.left, -box.bottom)))
        x += box.width() + GAP_UM
    staging = target + ".gds"
    merged.write(staging)

    view = lay.LayoutView()
    view.load_layout(staging, True)
    lyp = os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp")
    view.load_layer_props(lyp)
    layout = view.cellview(0).layout()
    for node in view.each_layer():
        info = layout.get_info(node.layer_index()) if node.layer_index() >= 0 else None
        node.visible = info is not None and (info.layer, info.datatype) in SHOWN
    view.max_hier()
    view.zoom_fit()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.save_image(target, WIDTH, HEIGHT)
    os.remove(staging)


if __name__ == "__main__":
    main()
