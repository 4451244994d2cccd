#!/usr/bin/env python3
"""Core layout picture: the drawn leaves side by side, from the built GDS."""

import os
import sys

import klayout.db as db
import klayout.lay as lay

CELLS = ["pr_ea", "pr_dac", "pr_buf", "pr_rep", "pr_mirror", "pr_latch"]
GAP_UM = 10.0


def main(gds_folder, out_png):
    layer_file = os.path.join(os.environ["PDK_ROOT"], os.environ.get("PDK", "sky130A"),
                              "libs.tech", "klayout", "tech", "sky130A.lyp")

    # place each leaf to the right of the last, bottoms aligned
    sheet = db.Layout()
    sheet.dbu = 0.001
    top = sheet.create_cell("pr_core_leaves")
    x = 0.0
    for name in CELLS:
        path = os.path.join(gds_folder, name + ".gds")
        if not os.path.isfile(path):
            sys.exit(f"error: no layout {path}")
        print(f"reading {path}")
        leaf = db.Layout()
        leaf.read(path)
        cell = leaf.cell(name)
        if cell is None:
            sys.exit(f"error: {path} has no cell {name}")
        box = cell.dbbox()
        target = sheet.create_cell(name)
        target.copy_tree(cell)
        shift = db.DTrans(x - box.left, -box.bottom)
        top.insert(db.DCellInstArray(target.cell_index(), shift))
        x += box.width() + GAP_UM

    # draw it with the kit's layer colours
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    index = view.create_layout(True)
    view.cellview(index).layout().assign(sheet)
    view.cellview(index).cell = view.cellview(index).layout().cell("pr_core_leaves")
    view.load_layer_props(layer_file)
    view.max_hier()
    view.zoom_fit()
    print(f"writing {out_png}")
    view.save_image(out_png, 1600, 500)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: layout_png.py GDS_FOLDER OUT_PNG")
    main(sys.argv[1], sys.argv[2])
