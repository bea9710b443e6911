#!/usr/bin/env python3
"""PNG of the drawn core from its GDS, for the documentation."""

import argparse
import os
import sys

import klayout.db as db
import klayout.lay as lay

PDK = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2")
BLOCKS = ("ring", "pump", "regulator")
GAP = 20.0


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--gds", default="build/gds")
    parser.add_argument("--out", default="doc/core.png")
    parser.add_argument("--width", type=int, default=900)
    args = parser.parse_args(argv)

    # the three blocks side by side in one view, bottoms aligned
    layout = db.Layout()
    layout.dbu = 0.001
    core = layout.create_cell("core")
    x = 0.0
    for block in BLOCKS:
        path = os.path.join(args.gds, f"{block}.gds")
        if not os.path.exists(path):
            print(f"picture: no {path}; run make layout first", file=sys.stderr)
            return 1
        source = db.Layout()
        source.read(path)
        cell = layout.create_cell(block)
        cell.copy_tree(source.cell(block))
        box = cell.dbbox()
        core.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(x - box.left, -box.bottom)))
        x += box.width() + GAP

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    index = view.create_layout(True)
    view.cellview(index).layout().assign(layout)
    view.select_cell(view.cellview(index).layout().cell("core").cell_index(), index)
    view.load_layer_props(os.path.join(PDK, "libs.tech", "klayout", "tech", "sg13g2.lyp"))
    view.max_hier()
    view.zoom_fit()
    height = int(args.width * core.dbbox().height() / core.dbbox().width()) + 20
    view.save_image(args.out, args.width, height)
    print(f"picture: {args.out}, {args.width} x {height} pixels")
    return 0


if __name__ == "__main__":
    sys.exit(main())
