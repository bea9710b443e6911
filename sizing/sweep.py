#!/usr/bin/env python3
"""Sweep sg13_hv_nmos, sg13_hv_pmos and an hv inverter in ngspice; write gm/ID and delay tables."""

import argparse
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from sizing import kit, tables  # noqa: E402

WIDTH = 10e-6
LENGTHS = (0.45e-6, 0.6e-6, 1e-6, 2e-6, 4e-6)
VDS = 0.8
LOADS_F = (10e-15, 50e-15, 200e-15, 1e-12)
SUPPLIES = (1.3, 1.6, 3.3)


def mos_deck(device, corner, length):
    sign = 1 if device == "sg13_hv_nmos" else -1
    return "\n".join([
        f"* {device} gm/ID sweep",
        kit.header(corner),
        f"XM1 d g 0 0 {device} w={WIDTH} l={length}",
        f"Vd d 0 {sign * VDS}",
        "Vg g 0 0",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        f"dc Vg 0 {sign * 2.0} {sign * 0.01}",
        "let vgs = abs(v(g))",
        "let id = abs(i(Vd))",
        "wrdata sweep.txt vgs id",
        "quit",
        ".endc",
        ".end",
        "",
    ])


def inverter_deck(corner, supply, load):
    period = 400e-9 + 2000 * load / 1e-12 * 1e-9
    return "\n".join([
        "* hv inverter delay",
        kit.header(corner),
        f"Vdd vdd 0 {supply}",
        f"Vin in 0 pulse(0 {supply} 10n 2n 2n {period / 2} {period})",
        "XMP out in vdd vdd sg13_hv_pmos w=2u l=0.5u",
        "XMN out in 0 0 sg13_hv_nmos w=1u l=0.5u",
        f"Cl out 0 {load}",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        f"tran 0.1n {2 * period + 20e-9} 0 0.5n",
        "linearize",
        "wrdata sweep.txt v(in) v(out)",
        "quit",
        ".endc",
        ".end",
        "",
    ])


def gmid_table(device, corner):
    rows = []
    for length in LENGTHS:
        text = kit.run(mos_deck(device, corner, length), ["sweep.txt"])["sweep.txt"]
        data = tables.parse_columns(text, ["vgs", "id"])
        keep = data["id"] > 1e-12
        rows += tables.gmid_rows(data["vgs"][keep], data["id"][keep], WIDTH, length)
    return rows


def delay_table(corner):
    rows = []
    for supply in SUPPLIES:
        for load in LOADS_F:
            text = kit.run(inverter_deck(corner, supply, load), ["sweep.txt"])["sweep.txt"]
            data = tables.parse_columns(text, ["v(in)", "v(out)"])
            rise, fall = tables.propagation_delays(data["scale"], data["v(in)"], data["v(out)"], supply)
            rows.append({"corner": corner, "supply_v": supply, "load_f": load,
                         "t_rise_s": rise, "t_fall_s": fall})
    return rows


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default="build/tables")
    parser.add_argument("--corners", nargs="+", default=list(kit.CORNERS))
    args = parser.parse_args(argv)
    os.makedirs(args.out, exist_ok=True)
    try:
        for corner in args.corners:
            for device in ("sg13_hv_nmos", "sg13_hv_pmos"):
                path = os.path.join(args.out, f"gmid_{device}_{corner}.csv")
                tables.write_csv(gmid_table(device, corner), path)
                print(f"wrote {path}")
            path = os.path.join(args.out, f"delay_hv_inverter_{corner}.csv")
            tables.write_csv(delay_table(corner), path)
            print(f"wrote {path}")
    except (kit.KitError, tables.SweepError) as error:
        print(f"sizing: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
