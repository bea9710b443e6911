#!/usr/bin/env python3
"""Drawn core of towdrive: ring, pump and regulator, placed and wired by hand with gdstk."""

import argparse
import os
import sys

import gdstk

PDK = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2")

LAYER = {
    "activ": (1, 0), "gatpoly": (5, 0), "cont": (6, 0), "nsd": (7, 0), "metal1": (8, 0),
    "metal2": (10, 0), "psd": (14, 0), "via1": (19, 0), "via2": (29, 0), "metal3": (30, 0),
    "nwell": (31, 0), "thickgateox": (44, 0), "via3": (49, 0), "metal4": (50, 0), "via4": (66, 0),
    "metal5": (67, 0), "topvia1": (125, 0), "topmetal1": (126, 0),
}
METALS = ["metal1", "metal2", "metal3", "metal4", "metal5"]
VIAS = ["via1", "via2", "via3", "via4"]

VIA_SIZE = 0.19
VIA_SPACE = 0.22
VIA_ENCLOSURE = 0.05
WIDTH = 0.3


def snap(value):
    return round(value * 200) / 200


# kit devices
def make_devices(block, specs, path):
    """Write one GDS cell per device in specs ({name: (pcell, parameters)}) and read them back.

    The kit's PCells are made in KLayout one at a time, each flattened into a cell named BLOCK_NAME.
    """
    library = os.path.join(PDK, "libs.tech", "klayout", "python")
    sys.path[:0] = [library, os.path.join(library, "pycell4klayout-api", "source", "python")]
    import klayout.db as db
    import sg13g2_pycell_lib  # noqa: F401  registers SG13_dev

    layout = db.Layout()
    layout.dbu = 0.001
    layout.technology_name = "sg13g2"
    holder = layout.create_cell(f"{block}_devices")
    for name, (pcell, parameters) in specs.items():
        variant = layout.create_cell(pcell, "SG13_dev", parameters)
        if variant is None:
            raise RuntimeError(f"PCell {pcell} {parameters} was not made")
        cell = layout.create_cell(f"{block}_{name}")
        cell.insert(db.CellInstArray(variant.cell_index(), db.Trans()))
        cell.flatten(True)
        holder.insert(db.CellInstArray(cell.cell_index(), db.Trans()))
    os.makedirs(os.path.dirname(path), exist_ok=True)
    layout.write(path)
    cells = {cell.name: cell for cell in gdstk.read_gds(path).cells}
    return {name: cells[f"{block}_{name}"] for name in specs}


# drawing
def rect(cell, layer, x0, y0, x1, y1):
    cell.add(gdstk.rectangle((snap(min(x0, x1)), snap(min(y0, y1))), (snap(max(x0, x1)), snap(max(y0, y1))),
                             layer=LAYER[layer][0], datatype=LAYER[layer][1]))


def wire(cell, metal, points, width=WIDTH):
    """Manhattan path through points, squared ends reaching half a width past each end."""
    for (x0, y0), (x1, y1) in zip(points[:-1], points[1:]):
        if x0 != x1 and y0 != y1:
            raise ValueError(f"wire segment {(x0, y0)} to {(x1, y1)} is not Manhattan")
        half = width / 2
        rect(cell, metal, min(x0, x1) - half, min(y0, y1) - half, max(x0, x1) + half, max(y0, y1) + half)


def via(cell, x, y, bottom, top, columns=1, rows=1):
    """Via stack at (x, y) from metal `bottom` to metal `top` (names from METALS)."""
    low, high = METALS.index(bottom), METALS.index(top)
    pitch = VIA_SIZE + VIA_SPACE
    span_x = (columns - 1) * pitch + VIA_SIZE
    span_y = (rows - 1) * pitch + VIA_SIZE
    x0, y0 = x - span_x / 2, y - span_y / 2
    for level in range(low, high):
        for column in range(columns):
            for row in range(rows):
                cx, cy = x0 + column * pitch, y0 + row * pitch
                rect(cell, VIAS[level], cx, cy, cx + VIA_SIZE, cy + VIA_SIZE)
    for level in range(low, high + 1):
        rect(cell, METALS[level], x0 - VIA_ENCLOSURE, y0 - VIA_ENCLOSURE,
             x0 + span_x + VIA_ENCLOSURE, y0 + span_y + VIA_ENCLOSURE)


def label(cell, metal, text, x, y):
    """Port label on the metal's text datatype, in the block's top cell."""
    cell.add(gdstk.Label(text, (snap(x), snap(y)), layer=LAYER[metal][0], texttype=25))


def place(cell, device, x, y, rotation=0, x_reflection=False):
    cell.add(gdstk.Reference(device, (snap(x), snap(y)), rotation=rotation, x_reflection=x_reflection))


def write(block, top, out_dir):
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    library.add(top, *top.dependencies(True))
    os.makedirs(out_dir, exist_ok=True)
    library.write_gds(os.path.join(out_dir, f"{block}.gds"))


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default="build/gds")
    parser.add_argument("blocks", nargs="*", default=["ring", "pump", "regulator"])
    args = parser.parse_args(argv)
    sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
    for block in args.blocks:
        draw = getattr(__import__(block), f"draw_{block}")
        write(block, draw(os.path.join(args.out, "devices", f"{block}.gds")), args.out)
    return 0


if __name__ == "__main__":
    sys.exit(main())
