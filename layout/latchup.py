#!/usr/bin/env python3
"""Substrate ties of the drawn blocks against LU.b, read on every part of N+Activ.

LU.b of the kit's layout rules (section 7.2, latch-up) asks that every part of N+Activ outside NWell lie
within 20 um of a substrate tie. The kit's KLayout deck, which signoff runs, flags an N+Activ shape only
when no part of it comes that close, so a long or far shape half out of reach passes there; this check
reads each part.

N+Activ is Activ without pSD (or nSD:block), outside NWell and PWell:block. A substrate tie is Activ with
pSD outside NWell and PWell:block, with a contact on it. The reach of a tie is its Minkowski sum with a
256-sided polygon inscribed in a circle, its vertices on the 1 nm grid, so a distance is read at most
0.01% plus 1 nm away from the true one, short on all but the grid's share. The figure is the largest distance from any part of N+Activ to its nearest tie, found by
bisection to 5 nm.

Usage: latchup.py GDS [GDS ...]. Prints one line per file and exits 1 if any part lies beyond the rule,
2 if a file can't be read or holds no N+Activ.
"""

import argparse
import math
import os
import sys

import klayout.db as db

RULE_UM = 20.0
RESOLUTION_UM = 0.005
SIDES = 256
LAYERS = {"activ": (1, 0), "cont": (6, 0), "nsd_block": (7, 21), "psd": (14, 0), "nwell": (31, 0),
          "pwell_block": (46, 21)}


class LatchupError(Exception):
    """The file can't be judged: unreadable, no single top cell, or no N+Activ outside NWell."""


def _regions(path):
    if not os.path.isfile(path):
        raise LatchupError(f"{path}: no such file")
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise LatchupError(f"{path}: not readable as a layout ({error})") from error
    tops = layout.top_cells()
    if len(tops) != 1:
        raise LatchupError(f"{path}: {len(tops)} top cells, one expected")
    top = tops[0]

    def region(name):
        index = layout.find_layer(*LAYERS[name])
        if index is None:
            return db.Region()
        return db.Region(top.begin_shapes_rec(index)).merged()

    outside = region("nwell") + region("pwell_block")
    activ = region("activ")
    n_activ = activ - region("psd") - region("nsd_block") - outside
    ties = ((activ & region("psd")) - outside).interacting(region("cont"))
    return top.name, layout.dbu, n_activ.merged(), ties.merged()


def _beyond(n_activ, ties, distance_um, dbu):
    """Parts of n_activ farther than distance_um from every tie."""
    if ties.is_empty():
        return n_activ.dup()
    radius = distance_um / dbu
    disc = db.Polygon([db.Point(round(radius * math.cos(2 * math.pi * k / SIDES)),
                                round(radius * math.sin(2 * math.pi * k / SIDES))) for k in range(SIDES)])
    reach = ties.minkowski_sum(disc).merged()
    return (n_activ - reach).merged()


def _centre(box, dbu):
    return round((box.left + box.right) / 2 * dbu, 3), round((box.bottom + box.top) / 2 * dbu, 3)


def check(path, rule_um=RULE_UM):
    """Judge one GDS. Returns a dict: cell, farthest_um (inf without a tie), at (x, y) of the farthest
    part, beyond (centres of the parts beyond rule_um) and met."""
    cell, dbu, n_activ, ties = _regions(path)
    if n_activ.is_empty():
        raise LatchupError(f"{path}: no N+Activ outside NWell to judge")
    beyond = [_centre(polygon.bbox(), dbu) for polygon in _beyond(n_activ, ties, rule_um, dbu).each()]
    if ties.is_empty():
        return {"cell": cell, "farthest_um": math.inf, "at": _centre(n_activ.bbox(), dbu),
                "beyond": beyond, "met": False}
    box = n_activ.bbox() + ties.bbox()
    low, high = 0.0, math.hypot(box.width(), box.height()) * dbu
    while high - low > RESOLUTION_UM:
        middle = (low + high) / 2
        if _beyond(n_activ, ties, middle, dbu).is_empty():
            high = middle
        else:
            low = middle
    at = _centre(_beyond(n_activ, ties, low, dbu).bbox(), dbu)
    return {"cell": cell, "farthest_um": round(high, 3), "at": at, "beyond": beyond, "met": not beyond}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n\n")[0])
    parser.add_argument("gds", nargs="+")
    args = parser.parse_args(argv)
    status = 0
    for path in args.gds:
        try:
            result = check(path)
        except LatchupError as error:
            print(f"latchup: {error}", file=sys.stderr)
            status = 2
            continue
        x, y = result["at"]
        verdict = "met" if result["met"] else "MISSED"
        print(f"{result['cell']}: LU.b: farthest N+Activ outside NWell from a substrate tie "
              f"{result['farthest_um']} um at ({x}, {y}), at most {RULE_UM} um: {verdict}")
        for x, y in result["beyond"]:
            print(f"{result['cell']}: LU.b: part of N+Activ beyond {RULE_UM} um at ({x}, {y})")
        if not result["met"] and status == 0:
            status = 1
    return status


if __name__ == "__main__":
    sys.exit(main())
