#!/usr/bin/env python3
"""Drawn core of towdrive: ring, pump and regulator, placed and wired by hand with gdstk."""

import argparse
import math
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


# ring
RING_PITCH = 13.5
RING_BUFFER_X = 5 * RING_PITCH
RING_WIDTH = 0.2


def ring_stack(cell, x, y, bottom, top):
    """Via stack whose landing pads are stretched along y to meet the minimum metal area."""
    via(cell, x, y, bottom, top)
    for metal in METALS[METALS.index(bottom):METALS.index(top) + 1]:
        rect(cell, metal, x - 0.145, y - 0.26, x + 0.145, y + 0.26)


def gate_pad(cell, x0, x1, y_edge, down, top="metal2"):
    """Poly strap beyond a gate edge, with one contact and a via stack centred between x0 and x1."""
    sign = -1 if down else 1
    centre = (x0 + x1) / 2
    rect(cell, "gatpoly", x0, y_edge - 0.03 * sign, x1, y_edge + 0.45 * sign)
    y = y_edge + 0.30 * sign
    rect(cell, "cont", centre - 0.08, y - 0.08, centre + 0.08, y + 0.08)
    ring_stack(cell, centre, y, "metal1", top)
    return centre, y


def draw_ring(devices_path):
    specs = {
        "starve_n": ("nmosHV", {"w": "4u", "l": "4u", "ng": 2}),
        "starve_p": ("pmosHV", {"w": "8u", "l": "4u", "ng": 2}),
        "switch_n": ("nmosHV", {"w": "0.5u", "l": "0.6u", "ng": 1}),
        "switch_p": ("pmosHV", {"w": "1u", "l": "0.5u", "ng": 1}),
        "park_p": ("pmosHV", {"w": "0.5u", "l": "0.5u", "ng": 1}),
        "buffer_n": ("nmosHV", {"w": "8u", "l": "4u", "ng": 4}),
        "buffer_p": ("pmosHV", {"w": "16u", "l": "4u", "ng": 4}),
        "phase_n": ("nmosHV", {"w": "1u", "l": "0.6u", "ng": 1}),
        "phase_p": ("pmosHV", {"w": "2u", "l": "0.5u", "ng": 1}),
        "enable_n": ("nmosHV", {"w": "0.5u", "l": "1u", "ng": 1}),
        "enable_p": ("pmosHV", {"w": "0.5u", "l": "1u", "ng": 1}),
        "cap": ("cmim", {"w": "6u", "l": "6u"}),
        "ntap": ("ntap1", {"w": "1u", "l": "1u"}),
        "ptap": ("ptap1", {"w": "1u", "l": "1u"}),
    }
    device = make_devices("ring", specs, devices_path)
    top = gdstk.Cell("ring")

    # rows: NMOS sources at y 2, PMOS at y 6, rails below and above
    n_row, p_row = 2.0, 6.0
    vss_y, drain_y = 0.5, 11.4
    fsenb_y, nb_y, link_y, cap_via_y, wrap_y, pb_y = -0.5, 1.52, 3.3, 4.6, 6.5, 10.48
    right = RING_BUFFER_X + 30.5

    # five identical stages
    for stage in range(5):
        x = stage * RING_PITCH

        # starve pair, outer fingers to the rails, middle finger to the switch
        place(top, device["starve_n"], x, n_row)
        place(top, device["starve_p"], x, p_row)
        for finger in (0.15, 8.91):
            wire(top, "metal1", [(x + finger, n_row), (x + finger, vss_y)], 0.16)
            wire(top, "metal1", [(x + finger, p_row + 4), (x + finger, drain_y)], 0.16)
        gate_pad(top, x + 0.34, x + 8.72, n_row - 0.18, True, "metal3")
        gate_pad(top, x + 0.34, x + 8.72, p_row + 4.18, False, "metal3")

        # switch pair
        place(top, device["switch_n"], x + 9.8, n_row)
        place(top, device["switch_p"], x + 9.9, p_row)
        wire(top, "metal1", [(x + 4.53, n_row + 2), (x + 4.53, 4.5), (x + 9.95, 4.5), (x + 9.95, n_row + 0.5)],
             RING_WIDTH)
        wire(top, "metal1", [(x + 4.53, p_row), (x + 4.53, 5.5), (x + 10.05, 5.5), (x + 10.05, p_row)], RING_WIDTH)
        gate_pad(top, x + 10.14, x + 10.74, n_row - 0.18, True)
        gate_pad(top, x + 10.24, x + 10.74, p_row + 1.18, False)
        wire(top, "metal2", [(x + 10.44, nb_y), (x + 10.44, 5.0), (x + 10.49, 5.0), (x + 10.49, p_row + 1.48)],
             RING_WIDTH)

        # output node, parking switch and timing cap
        place(top, device["switch_n"], x + 11.6, n_row)
        wire(top, "metal1", [(x + 10.93, n_row + 0.5), (x + 10.93, p_row)], RING_WIDTH)
        wire(top, "metal1", [(x + 10.93, 3.0), (x + 11.75, 3.0), (x + 11.75, n_row + 0.5)], RING_WIDTH)
        wire(top, "metal1", [(x + 12.73, n_row), (x + 12.73, vss_y)], 0.16)
        ring_stack(top, x + 11.75, 3.0, "metal1", "metal2")
        wire(top, "metal2", [(x + 11.75, 3.0), (x + 11.75, cap_via_y)], RING_WIDTH)
        pad_x, _ = gate_pad(top, x + 11.94, x + 12.54, n_row - 0.18, True)
        wire(top, "metal2", [(pad_x, nb_y), (pad_x, fsenb_y)], RING_WIDTH)
        ring_stack(top, pad_x, fsenb_y, "metal2", "metal3")

        place(top, device["cap"], x + 1.0, 2.0)
        rect(top, "metal5", x + 1.7, vss_y - 0.2, x + 2.3, 2.0)
        ring_stack(top, x + 2.0, vss_y, "metal1", "metal5")
        ring_stack(top, x + 11.75, cap_via_y, "metal2", "metal5")
        rect(top, "metal5", x + 11.44, cap_via_y - 0.31, x + 12.06, cap_via_y + 0.31)
        rect(top, "topvia1", x + 11.54, cap_via_y - 0.21, x + 11.96, cap_via_y + 0.21)
        rect(top, "topmetal1", x + 6.0, cap_via_y - 0.82, x + 12.57, cap_via_y + 0.82)

        # output to the next stage's input; the fifth drives the buffer
        target = x + RING_PITCH + 10.44 if stage < 4 else RING_BUFFER_X + 19.20
        ring_stack(top, x + 11.75, link_y, "metal2", "metal3")
        ring_stack(top, target, link_y, "metal2", "metal3")
        wire(top, "metal3", [(x + 11.75, link_y), (target, link_y)])

    # N1 back to the first stage on Metal4, over every stage's Metal3
    ring_stack(top, 10.49, wrap_y, "metal2", "metal4")
    ring_stack(top, RING_BUFFER_X + 19.25, wrap_y, "metal2", "metal4")
    wire(top, "metal4", [(10.49, wrap_y), (RING_BUFFER_X + 19.25, wrap_y)])

    # starved buffer, four units each side
    x = RING_BUFFER_X
    place(top, device["buffer_n"], x, n_row)
    place(top, device["buffer_p"], x, p_row)
    for finger in (0.15, 8.91, 17.67):
        wire(top, "metal1", [(x + finger, n_row), (x + finger, vss_y)], 0.16)
        wire(top, "metal1", [(x + finger, p_row + 4), (x + finger, drain_y)], 0.16)
    for finger in (4.53, 13.29):
        wire(top, "metal1", [(x + finger, n_row + 2), (x + finger, 4.5)], RING_WIDTH)
        wire(top, "metal1", [(x + finger, p_row), (x + finger, 5.5)], RING_WIDTH)
    gate_pad(top, x + 4.72, x + 8.72, n_row - 0.18, True, "metal3")
    gate_pad(top, x + 4.72, x + 8.72, p_row + 4.18, False, "metal3")
    rect(top, "gatpoly", x + 0.34, n_row - 0.63, x + 17.48, n_row - 0.15)
    rect(top, "gatpoly", x + 0.34, p_row + 4.15, x + 17.48, p_row + 4.63)

    place(top, device["switch_n"], x + 18.56, n_row)
    place(top, device["switch_p"], x + 18.66, p_row)
    wire(top, "metal1", [(x + 4.53, 4.5), (x + 18.71, 4.5), (x + 18.71, n_row + 0.5)], RING_WIDTH)
    wire(top, "metal1", [(x + 4.53, 5.5), (x + 18.81, 5.5), (x + 18.81, p_row)], RING_WIDTH)
    gate_pad(top, x + 18.90, x + 19.50, n_row - 0.18, True)
    gate_pad(top, x + 19.00, x + 19.50, p_row + 1.18, False)
    wire(top, "metal2", [(x + 19.20, nb_y), (x + 19.20, 5.0), (x + 19.25, 5.0), (x + 19.25, p_row + 1.48)],
         RING_WIDTH)

    # B1 parked high by FSEN low; its pSD joins the switch's to avoid a notch
    place(top, device["park_p"], x + 20.35, p_row)
    rect(top, "psd", x + 19.9, p_row - 0.4, x + 20.3, p_row + 0.9)
    wire(top, "metal1", [(x + 19.69, n_row + 0.5), (x + 19.69, p_row)], RING_WIDTH)
    wire(top, "metal1", [(x + 19.69, 5.0), (x + 20.5, 5.0), (x + 20.5, p_row)], RING_WIDTH)
    wire(top, "metal1", [(x + 21.38, p_row + 0.5), (x + 21.38, drain_y)], 0.16)
    fsen_x, fsen_y = gate_pad(top, x + 20.69, x + 21.19, p_row + 0.68, False, "metal3")

    # inverters B1 to PHI, PHI to PHIB, FSEN to FSENB; each PMOS sits over its NMOS with the drains in line
    for nmos, pmos, left, length, offset, height in (("phase_n", "phase_p", 22.4, 0.6, 0.1, 2.0),
                                                    ("phase_n", "phase_p", 25.0, 0.6, 0.1, 2.0),
                                                    ("enable_n", "enable_p", 27.6, 1.0, 0.0, 0.5)):
        place(top, device[nmos], x + left, n_row)
        place(top, device[pmos], x + left + offset, p_row)
        lower = x + left + 0.34 + length / 2
        upper = lower + offset / 2
        output = x + left + 0.53 + length
        wire(top, "metal1", [(x + left + 0.15, n_row), (x + left + 0.15, vss_y)], 0.16)
        wire(top, "metal1", [(x + left + offset + 0.15, p_row + height), (x + left + offset + 0.15, drain_y)], 0.16)
        wire(top, "metal1", [(output, n_row + 0.5), (output, p_row)], RING_WIDTH)
        gate_pad(top, lower - length / 2, lower + length / 2, n_row - 0.18, True)
        gate_pad(top, upper - (length - offset) / 2, upper + (length - offset) / 2, p_row + height + 0.18, False)
        wire(top, "metal2", [(lower, nb_y), (lower, 5.0), (upper, 5.0), (upper, p_row + height + 0.48)], RING_WIDTH)
        ring_stack(top, output, 4.0, "metal1", "metal2")

    ring_stack(top, x + 19.69, 4.0, "metal1", "metal2")
    wire(top, "metal2", [(x + 19.69, 4.0), (x + 23.04, 4.0)], RING_WIDTH)
    wire(top, "metal2", [(x + 23.53, 4.0), (x + 25.64, 4.0)], RING_WIDTH)
    ring_stack(top, x + 28.44, fsen_y, "metal2", "metal3")
    wire(top, "metal3", [(fsen_x, fsen_y), (x + 28.44, fsen_y)])
    wire(top, "metal2", [(x + 29.13, 4.0), (x + 29.13, fsenb_y)], RING_WIDTH)
    ring_stack(top, x + 29.13, fsenb_y, "metal2", "metal3")

    # shared tracks
    wire(top, "metal3", [(2.34, nb_y), (x + 6.72, nb_y)])
    wire(top, "metal3", [(2.34, pb_y), (x + 6.72, pb_y)])
    wire(top, "metal3", [(12.24, fsenb_y), (x + 29.13, fsenb_y)])

    # rails with taps, wells and thick oxide
    # The rails cover the taps' Metal1 whole, so no notch forms beside a finger that drops into a rail.
    # Inside thick oxide the NWell must reach 0.62 um past an ntap (NW.e1), not the PCell's 0.24 um.
    rect(top, "metal1", -0.5, vss_y - 0.47, right, vss_y + 0.47)
    rect(top, "metal1", -0.5, drain_y - 0.47, right, drain_y + 0.47)
    tap = 3.0
    while tap < right - 1.5:
        place(top, device["ptap"], tap, vss_y - 0.5)
        place(top, device["ntap"], tap, drain_y - 0.5)
        tap += 6.0
    rect(top, "nwell", -0.9, p_row - 0.62, right + 0.4, drain_y + 1.2)
    rect(top, "thickgateox", -1.2, -1.2, right + 0.7, drain_y + 1.5)

    # ports
    label(top, "metal1", "VSS", 0.0, vss_y)
    label(top, "metal1", "DRAIN", 0.0, drain_y)
    label(top, "metal3", "NB", 2.34, nb_y)
    label(top, "metal3", "PB", 2.34, pb_y)
    label(top, "metal3", "FSEN", x + 24.0, fsen_y)
    label(top, "metal2", "PHI", x + 24.5, 4.0)
    label(top, "metal2", "PHIB", x + 26.13, 4.0)
    return top


# pump
def draw_pump(devices_path):
    gap = 0.8
    track_pitch = 0.55
    riser_pitch = 0.6
    devices = make_devices("pump", {
        "driver_n": ("nmosHV", {"w": "3u", "l": "0.6u", "ng": 1}),
        "charge": ("nmosHV", {"w": "2u", "l": "0.6u", "ng": 1}),
        "switch_n": ("nmosHV", {"w": "1u", "l": "0.6u", "ng": 1}),
        "inverter_n": ("nmosHV", {"w": "0.5u", "l": "0.6u", "ng": 1}),
        "unit_n": ("nmosHV", {"w": "2u", "l": "4u", "ng": 1}),
        "weak_n": ("nmosHV", {"w": "0.5u", "l": "2u", "ng": 1}),
        "driver_p": ("pmosHV", {"w": "8u", "l": "0.5u", "ng": 1}),
        "transfer": ("pmosHV", {"w": "4u", "l": "0.5u", "ng": 1}),
        "blocking": ("pmosHV", {"w": "2u", "l": "0.5u", "ng": 1}),
        "switch_p": ("pmosHV", {"w": "1u", "l": "0.5u", "ng": 1}),
        "hold_p": ("pmosHV", {"w": "0.5u", "l": "0.5u", "ng": 1}),
        "limiter": ("pmosHV", {"w": "1u", "l": "1u", "ng": 1}),
        "unit_p": ("pmosHV", {"w": "4u", "l": "4u", "ng": 1}),
        "pull_up": ("pmosHV", {"w": "0.5u", "l": "2u", "ng": 1}),
        "flying": ("cmim", {"w": "35u", "l": "35u"}),
        "reservoir": ("cmim", {"w": "49u", "l": "49u"}),
        "limiter_cap": ("cmim", {"w": "14u", "l": "14u"}),
        "ntap": ("ntap1", {"w": "1u", "l": "1u"}),
        "ptap": ("ptap1", {"w": "1u", "l": "1u"}),
    }, devices_path)
    length = {"driver_n": 0.6, "charge": 0.6, "switch_n": 0.6, "inverter_n": 0.6, "unit_n": 4,
              "weak_n": 2, "driver_p": 0.5, "transfer": 0.5, "blocking": 0.5, "switch_p": 0.5,
              "hold_p": 0.5, "limiter": 1, "unit_p": 4, "pull_up": 2}
    top = gdstk.Cell("pump")

    # The PCells draw no gate contact, so each MOS cell gets a poly pad and contact below its channel.
    for name, gate_length in length.items():
        device = devices[name]
        center = 0.34 + gate_length / 2
        device.add(gdstk.rectangle((0.34, -0.51), (0.34 + gate_length, -0.18), layer=5, datatype=0))
        device.add(gdstk.rectangle((center - 0.08, -0.44), (center + 0.08, -0.28), layer=6, datatype=0))

    # rows: activ bottom y and the Metal2 tracks of the channel below, top track first
    rows = {
        "n": (0.0, ["VSS", "D1", "PHI", "STOP", "DRAIN", "T1", "T2", "LIM", "NB", "LIMB", "VCP", "PREF",
                    "BG", "FSEN", "VHI", "BGB"]),
        "p_drain": (10.0, ["DRAIN", "D1A", "PHI", "D1", "STOP", "LIM", "FSEN", "LIMS", "PB", "LIMB"]),
        "p_vcp": (24.0, ["VCP", "T1", "T2", "LIM", "GATE", "PREF", "X", "BGB"]),
        "p_vhi": (33.0, ["VHI", "GATE", "VCP", "BG", "X", "DRAIN", "BGB"]),
    }
    right_twin = {"D1": "D2", "PHI": "PHIB", "D1A": "D2A"}
    track_y = {}
    for row, (y_row, nets) in rows.items():
        for index, net in enumerate(nets):
            track_y[row, net] = y_row - 0.9 - index * track_pitch
            if net in right_twin:
                track_y[row, right_twin[net]] = track_y[row, net]

    # Metal3 risers between the channels and to the capacitors, STOP on the axis
    riser_x = {"STOP": 0.0, "PHI": -riser_pitch, "PHIB": riser_pitch, "T1": -5.0, "T2": 5.0,
               "D1": -7.0, "D2": 7.0}
    for index, net in enumerate(["DRAIN", "VSS", "VCP", "LIM", "VHI", "BGB"]):
        riser_x[net] = -1.2 - index * riser_pitch
    for index, net in enumerate(["LIMB", "FSEN", "PREF", "BG", "GATE", "X"]):
        riser_x[net] = 1.2 + index * riser_pitch
    points = {}

    def stack(x, y, bottom, top_metal):
        """Via stack with pads on the metals between, large enough for the minimum area."""
        via(top, x, y, bottom, top_metal)
        metals = ["metal1", "metal2", "metal3", "metal4", "metal5"]
        for metal in metals[metals.index(bottom) + 1:metals.index(top_metal)]:
            rect(top, metal, x - 0.2, y - 0.2, x + 0.2, y + 0.2)

    def connect(row, net, x):
        points.setdefault((row, net), []).append(x)

    # devices, each terminal dropped on Metal1 to its track
    def device(row, name, x, nets, mirrored=False):
        y_row = rows[row][0]
        gate_length = length[name]
        if mirrored:
            place(top, devices[name], -x, y_row, rotation=math.pi, x_reflection=True)
            sign, origin = -1, -x
        else:
            place(top, devices[name], x, y_row)
            sign, origin = 1, x
        for offset, net, y_start in ((0.15, nets[0], y_row + 0.1), (0.34 + gate_length / 2, nets[1], y_row - 0.33),
                                     (gate_length + 0.53, nets[2], y_row + 0.1)):
            x_terminal = origin + sign * offset
            y_track = track_y[row, net]
            wire(top, "metal1", [(x_terminal, y_start), (x_terminal, y_track)], width=0.2)
            via(top, x_terminal, y_track, "metal1", "metal2")
            connect(row, net, x_terminal)
        return x + gate_length + 0.68 + gap

    def tap(row, name, x, net):
        y_row = rows[row][0]
        place(top, devices[name], x, y_row)
        y_track = track_y[row, net]
        wire(top, "metal1", [(x + 0.5, y_row + 0.2), (x + 0.5, y_track)], width=0.3)
        via(top, x + 0.5, y_track, "metal1", "metal2")
        connect(row, net, x + 0.5)
        return x + 1.0 + 1.2

    # NMOS row, doubler halves mirrored about x = 0. The substrate tie at the left end of the centre group
    # keeps its first device within 20 um of a tie (LU.b); the next ties are 21 um or more from it.
    centre_left = -13.0
    x = tap("n", "ptap", centre_left, "VSS")
    x = device("n", "switch_n", x, ("BG", "FSEN", "VSS"))
    x = device("n", "unit_n", x, ("VSS", "VHI", "VSS"))
    x = device("n", "unit_n", x, ("VSS", "VHI", "VSS"))
    x = device("n", "unit_n", x, ("VSS", "NB", "PREF"))
    x = device("n", "switch_n", x, ("VCP", "DRAIN", "DRAIN"))
    x = tap("n", "ptap", x + 0.4, "VSS")
    x = device("n", "unit_n", x, ("LIM", "NB", "VSS"))
    x = device("n", "weak_n", x, ("VSS", "LIM", "LIMB"))
    x = device("n", "inverter_n", x, ("STOP", "LIMB", "VSS"))
    x = device("n", "inverter_n", x, ("BGB", "BG", "VSS"))
    x = min(centre_left, gap - x) - gap
    for name, left, right in (("charge", ("T1", "T2", "DRAIN"), ("T2", "T1", "DRAIN")),
                              ("driver_n", ("D1", "STOP", "VSS"), ("D2", "STOP", "VSS")),
                              ("driver_n", ("VSS", "PHI", "D1"), ("VSS", "PHIB", "D2"))):
        x -= length[name] + 0.68
        device("n", name, x, left)
        device("n", name, x, right, mirrored=True)
        x -= gap
    tap("n", "ptap", x - 1.2, "VSS")
    tap("n", "ptap", -x + 0.2, "VSS")

    # PMOS row on DRAIN
    x = -6.4
    x = device("p_drain", "switch_p", x, ("STOP", "LIMB", "DRAIN"))
    x = device("p_drain", "switch_p", x, ("LIMS", "LIM", "LIMB"))
    x = device("p_drain", "unit_p", x, ("DRAIN", "PB", "LIMS"))
    x = tap("p_drain", "ntap", x + 0.4, "DRAIN")
    x = device("p_drain", "hold_p", x, ("DRAIN", "FSEN", "LIM"))
    x = device("p_drain", "hold_p", x, ("LIM", "FSEN", "LIMS"))
    x = min(-6.4, gap - x) - gap
    for left, right in ((("D1", "PHI", "D1A"), ("D2", "PHIB", "D2A")),
                        (("D1A", "STOP", "DRAIN"), ("D2A", "STOP", "DRAIN"))):
        x -= 1.18
        device("p_drain", "driver_p", x, left)
        device("p_drain", "driver_p", x, right, mirrored=True)
        x -= gap
    drain_well = (x + gap, -x - gap)

    # PMOS row on VCP
    x = -9.5
    x = device("p_vcp", "limiter", x, ("VCP", "GATE", "LIM"))
    x = device("p_vcp", "unit_p", x, ("PREF", "PREF", "VCP"))
    x = tap("p_vcp", "ntap", x + 0.4, "VCP")
    x = device("p_vcp", "unit_p", x, ("VCP", "PREF", "X"))
    x = device("p_vcp", "unit_p", x, ("X", "PREF", "VCP"))
    x = device("p_vcp", "pull_up", x, ("VCP", "BGB", "X"))
    x = min(-9.5, gap - x) - gap - 1.18
    device("p_vcp", "transfer", x, ("T1", "T2", "VCP"))
    device("p_vcp", "transfer", x, ("T2", "T1", "VCP"), mirrored=True)
    vcp_well = (x, -x)

    # PMOS row on VHI, the higher of VCP and GATE
    x = -15.0
    x = device("p_vhi", "pull_up", x, ("VHI", "DRAIN", "BG"))
    x = device("p_vhi", "switch_p", x, ("VCP", "GATE", "VHI"))
    x = device("p_vhi", "switch_p", x, ("VHI", "VCP", "GATE"))
    x = tap("p_vhi", "ntap", x + 0.4, "VHI")
    x = device("p_vhi", "blocking", x, ("X", "BG", "GATE"))
    x = device("p_vhi", "pull_up", x, ("BG", "GATE", "VHI"))
    x = device("p_vhi", "hold_p", x, ("VHI", "BG", "BGB"))
    vhi_well = (-15.0, x - gap)

    # wells and thick oxide
    for (x0, x1), (y0, y1) in ((drain_well, (10.0, 18.0)), (vcp_well, (24.0, 28.0)), (vhi_well, (33.0, 35.0))):
        rect(top, "nwell", x0 - 0.62, y0 - 0.62, x1 + 0.62, y1 + 0.62)
    (x0, _), (x1, _) = top.bounding_box()
    rect(top, "thickgateox", x0 - 1.0, -1.2, x1 + 1.0, 36.5)

    # flying capacitors, mirror images above the rows
    place(top, devices["flying"], 3.1, 40.6)
    place(top, devices["flying"], -3.1, 40.6, rotation=math.pi, x_reflection=True)
    for plate, bottom in (("T1", "D1"), ("T2", "D2")):
        x_plate, x_bottom = riser_x[plate], riser_x[bottom]
        rect(top, "metal5", x_bottom - 0.5, 37.5, x_bottom + 0.5, 40.2)
        stack(x_bottom, 38.0, "metal3", "metal5")
        rect(top, "topmetal1", x_plate - 0.82, 36.9, x_plate + 0.82, 41.6)
        rect(top, "topvia1", x_plate - 0.21, 37.39, x_plate + 0.21, 37.81)
        rect(top, "metal5", x_plate - 0.4, 37.2, x_plate + 0.4, 38.0)
        stack(x_plate, 37.6, "metal3", "metal5")
    ends = {"T1": 37.6, "T2": 37.6, "D1": 38.0, "D2": 38.0}

    # reservoir and limiter capacitor below the rows, bottom plates joined on Metal5
    place(top, devices["reservoir"], -32.8, -61.6)
    place(top, devices["limiter_cap"], 18.8, -26.6)
    rect(top, "metal5", 16.0, -27.2, 19.0, -20.0)
    rect(top, "metal5", riser_x["VSS"] - 0.5, -12.5, riser_x["VSS"] + 0.5, -9.6)
    stack(riser_x["VSS"], -10.0, "metal3", "metal5")
    for x_tab in (-6.0, 25.8):
        rect(top, "topmetal1", x_tab - 0.82, -13.67, x_tab + 0.82, -9.2)
        rect(top, "topvia1", x_tab - 0.21, -10.11, x_tab + 0.21, -9.69)
        rect(top, "metal5", x_tab - 0.4, -10.3, x_tab + 0.4, -9.5)
        via(top, x_tab, -9.9, "metal4", "metal5")
    wire(top, "metal4", [(-6.0, -9.9), (riser_x["VCP"], -9.9)])
    via(top, riser_x["VCP"], -9.9, "metal3", "metal4")
    wire(top, "metal4", [(25.8, -9.9), (25.8, -8.9), (riser_x["LIM"], -8.9)])
    via(top, riser_x["LIM"], -8.9, "metal3", "metal4")
    ends.update({"VSS": -10.0, "VCP": -9.9, "LIM": -8.9})

    # risers onto the tracks
    for net, x_riser in riser_x.items():
        ys = [ends[net]] if net in ends else []
        for row in rows:
            if (row, net) in points:
                connect(row, net, x_riser)
                via(top, x_riser, track_y[row, net], "metal2", "metal3")
                ys.append(track_y[row, net])
        wire(top, "metal3", [(x_riser, min(ys)), (x_riser, max(ys))])

    # tracks, stretched so that a lone via still meets the Metal2 minimum area
    for (row, net), xs in points.items():
        wire(top, "metal2", [(min(xs) - 0.2, track_y[row, net]), (max(xs) + 0.2, track_y[row, net])])

    # ports
    for net, row in (("DRAIN", "p_drain"), ("PHI", "n"), ("PHIB", "n"), ("NB", "n"), ("PB", "p_drain"),
                     ("FSEN", "n"), ("VCP", "p_vcp"), ("GATE", "p_vhi"), ("VSS", "n")):
        xs = points[row, net]
        label(top, "metal2", net, (min(xs) + max(xs)) / 2, track_y[row, net])
    return top


# regulator
REGULATOR_PITCH = 0.8


def draw_regulator(devices_path):
    devices = make_devices("regulator", {
        "divider": ("rppd", {"w": "0.5u", "l": "250.41u", "b": 0}),
        "divider_trim": ("rppd", {"w": "0.5u", "l": "270.41u", "b": 0}),
        "reference": ("rppd", {"w": "0.5u", "l": "224.86u", "b": 0}),
        "degeneration": ("rppd", {"w": "0.5u", "l": "9.86u", "b": 0}),
        "pair": ("nmosHV", {"w": "10u", "l": "1u", "ng": 1}),
        "unit": ("nmosHV", {"w": "2u", "l": "4u", "ng": 1}),
        "diode": ("nmosHV", {"w": "4u", "l": "8u", "ng": 1}),
        "mirror": ("pmosHV", {"w": "4u", "l": "4u", "ng": 1}),
        "switch": ("pmosHV", {"w": "40u", "l": "1u", "ng": 1}),
        "cap_reference": ("cmim", {"w": "10u", "l": "10u"}),
        "cap_divider": ("cmim", {"w": "25u", "l": "25u"}),
        "cap_comp": ("cmim", {"w": "60u", "l": "60u"}),
        "ptap_low": ("ptap1", {"w": "1u", "l": "40u"}),
        "ptap_high": ("ptap1", {"w": "1u", "l": "26u"}),
        "ntap_low": ("ntap1", {"w": "1u", "l": "14.5u"}),
        "ntap_side": ("ntap1", {"w": "1u", "l": "40u"}),
    }, devices_path)
    top = gdstk.Cell("regulator")

    # bus channel, one Metal3 line per net, between the divider array and the devices
    bus_x = {net: 60.0 + index * REGULATOR_PITCH for index, net in enumerate(
        ["VSS", "vref_diode", "vref", "sense", "divider_top", "DRAIN", "pbias", "NB", "GATE"])}
    bus_y = {net: [] for net in bus_x}

    def track(net, y, xs, to_bus=True):
        """Metal2 track at y with a via1 at each x, and a via2 onto the net's bus."""
        span = list(xs) + ([bus_x[net]] if to_bus else [])
        wire(top, "metal2", [(min(span), y), (max(span), y)])
        for x in xs:
            via(top, x, y, "metal1", "metal2")
        if to_bus:
            via(top, bus_x[net], y, "metal2", "metal3")
            bus_y[net].append(y)

    def stack(x, y, bottom, top_metal):
        """Via stack with pads on the metals between, large enough for the minimum area."""
        via(top, x, y, bottom, top_metal)
        for metal in METALS[METALS.index(bottom) + 1:METALS.index(top_metal)]:
            rect(top, metal, x - 0.2, y - 0.2, x + 0.2, y + 0.2)

    def gate_contact(x0, x1, y, x_contact):
        """Poly pad above the channel, contacted at x_contact."""
        rect(top, "gatpoly", x0, y, x1, y + 0.7)
        rect(top, "cont", x_contact - 0.08, y + 0.4, x_contact + 0.08, y + 0.56)
        rect(top, "metal1", x_contact - 0.18, y + 0.3, x_contact + 0.18, y + 0.66)
        return y + 0.48

    # divider array, four resistors of ten segments in 0123 3210 order
    order = [0, 1, 2, 3, 3, 2, 1, 0] * 5
    length = {0: 250.41, 1: 250.41, 2: 250.41, 3: 270.41}
    ends = [("divider_top", "sense_upper"), ("sense_upper", "sense"), ("sense", "sense_lower"),
            ("sense_lower", "VSS")]
    nets = {"sense_upper": [], "sense_lower": [], "divider_top": [], "sense": [], "vref": [],
            "vref_diode": [], "VSS": []}
    level = {"sense_upper": 4, "sense_lower": 5, "divider_top": 6, "sense": 7, "vref": 8,
             "vref_diode": 9, "VSS": 10}
    for resistor in range(4):
        positions = [index for index, value in enumerate(order) if value == resistor]
        for position in positions:
            place(top, devices["divider_trim" if resistor == 3 else "divider"], position * 1.4, 0)
        xs = [position * 1.4 + 0.25 for position in positions]
        # series straps, alternately at the top and the bottom
        for segment in range(9):
            if segment % 2 == 0:
                y, y_end = 272.0 + resistor * REGULATOR_PITCH, length[resistor] + 0.28
            else:
                y, y_end = -1.2 - resistor * REGULATOR_PITCH, -0.28
            for x in xs[segment:segment + 2]:
                wire(top, "metal1", [(x, y_end), (x, y)], 0.2)
            track(None, y, xs[segment:segment + 2], to_bus=False)
        nets[ends[resistor][0]].append(xs[0])
        nets[ends[resistor][1]].append(xs[-1])

    # reference resistor, two segments at the channel side
    place(top, devices["reference"], 40 * 1.4, 0)
    place(top, devices["reference"], 41 * 1.4, 0)
    wire(top, "metal1", [(40 * 1.4 + 0.25, 225.14), (41 * 1.4 + 0.25, 225.14)])
    nets["vref"].append(40 * 1.4 + 0.25)
    nets["vref_diode"].append(41 * 1.4 + 0.25)

    for net, xs in nets.items():
        y = -1.2 - level[net] * REGULATOR_PITCH
        for x in xs:
            wire(top, "metal1", [(x, -0.28), (x, y)], 0.2)
        track(net if net in bus_x else None, y, xs, to_bus=net in bus_x)

    # tail row: XMT1-4, XMN1, XMR over a substrate tap
    place(top, devices["ptap_low"], 108.0, 2.0, rotation=math.pi / 2)
    wire(top, "metal1", [(bus_x["VSS"], 2.5), (68.3, 2.5)])
    stack(bus_x["VSS"], 2.5, "metal1", "metal3")
    bus_y["VSS"].append(2.5)
    rect(top, "thickgateox", 68.0, 3.4, 107.8, 9.0)
    gates_nb = []
    for index in range(5):
        x = 68.5 + index * 6.0
        place(top, devices["unit"], x, 4.0)
        wire(top, "metal1", [(x + 0.15, 4.0), (x + 0.15, 2.5)], 0.2)
        gates_nb.append(x + 2.34)
        y_gate = gate_contact(x + 0.34, x + 4.34, 6.0, x + 2.34)
        wire(top, "metal1", [(x + 2.34, y_gate), (x + 2.34, 9.6)])
        wire(top, "metal1", [(x + 4.53, 6.0), (x + 4.53, 10.4 if index == 4 else 12.0)], 0.2)
    track("NB", 9.6, gates_nb)
    track("pbias", 10.4, [68.5 + 4 * 6.0 + 4.53])
    place(top, devices["diode"], 98.5, 4.0)
    wire(top, "metal1", [(98.65, 4.0), (98.65, 2.5)], 0.2)
    y_gate = gate_contact(98.84, 106.84, 8.0, 102.84)
    wire(top, "metal1", [(102.84, y_gate), (102.84, 11.2)])
    wire(top, "metal1", [(107.03, 8.0), (107.03, 11.2)], 0.2)
    track("vref_diode", 11.2, [102.84, 107.03])

    # steering pair, D A B B A A B B A D, with XRA/XRB as A B B A beside it
    base = 14.6
    rect(top, "thickgateox", 68.0, base - 0.6, 94.4, base + 11.0)
    kinds = "DABBAABBAD"
    sources = {"A": [], "B": []}
    drains = {"A": [], "B": []}
    gates = {"A": [], "B": []}
    for index, kind in enumerate(kinds):
        x = 68.5 + index * 2.6
        place(top, devices["pair"], x, base)
        y_gate = gate_contact(x + 0.34, x + 1.34, base + 10.0, x + 0.84)
        if kind == "D":
            for column, y_start in ((0.15, base), (1.53, base + 10.0), (0.84, y_gate)):
                wire(top, "metal1", [(x + column, y_start), (x + column, 30.3)], 0.3 if column == 0.84 else 0.2)
            continue
        source_y = 13.6 if kind == "A" else 12.8
        drain_y = 25.8 if kind == "A" else 26.6
        gate_y = 27.4 if kind == "A" else 28.2
        wire(top, "metal1", [(x + 0.15, base), (x + 0.15, source_y)], 0.2)
        wire(top, "metal1", [(x + 1.53, base + 10.0), (x + 1.53, drain_y)], 0.2)
        wire(top, "metal1", [(x + 0.84, y_gate), (x + 0.84, gate_y)])
        sources[kind].append(x + 0.15)
        drains[kind].append(x + 1.53)
        gates[kind].append(x + 0.84)
    strips = [96.0 + index * 1.4 + 0.25 for index in range(4)]
    for index in range(4):
        place(top, devices["degeneration"], 96.0 + index * 1.4, base)
    top_end, bottom_end = base + 10.14, base - 0.28
    wire(top, "metal1", [(strips[1], top_end), (strips[2], top_end)])
    for x in (strips[0], strips[3]):
        wire(top, "metal1", [(x, top_end), (x, 25.8)], 0.2)
    track(None, 25.8, [strips[0], strips[3]], to_bus=False)
    for x, y in zip(strips, (13.6, 12.8, 12.0, 12.0)):
        wire(top, "metal1", [(x, bottom_end), (x, y)], 0.2)
    track(None, 13.6, sources["A"] + [strips[0]], to_bus=False)
    track(None, 12.8, sources["B"] + [strips[1]], to_bus=False)
    track(None, 12.0, [68.5 + index * 6.0 + 4.53 for index in range(4)] + strips[2:], to_bus=False)
    track("GATE", 25.8, drains["A"])
    track("DRAIN", 26.6, drains["B"])
    track("vref", 27.4, gates["A"])
    track("sense", 28.2, gates["B"])
    place(top, devices["ptap_high"], 94.0, 29.8, rotation=math.pi / 2)
    wire(top, "metal1", [(bus_x["VSS"], 30.3), (68.3, 30.3)])
    stack(bus_x["VSS"], 30.3, "metal1", "metal3")
    bus_y["VSS"].append(30.3)

    # mirror and divider switch in one n-well on DRAIN
    rect(top, "nwell", 67.3, 32.0, 85.0, 76.6)
    rect(top, "thickgateox", 66.9, 31.6, 85.4, 77.0)
    place(top, devices["ntap_low"], 82.5, 32.8, rotation=math.pi / 2)
    place(top, devices["ntap_side"], 83.0, 35.0)
    wire(top, "metal1", [(82.0, 33.3), (83.5, 33.3), (83.5, 35.5)])
    wire(top, "metal1", [(bus_x["DRAIN"], 33.3), (68.3, 33.3)])
    stack(bus_x["DRAIN"], 33.3, "metal1", "metal3")
    bus_y["DRAIN"].append(33.3)
    pbias = []
    for x, device, top_y, drain_net in ((68.5, "mirror", 39.0, "pbias"), (74.5, "mirror", 39.0, "vref"),
                                        (80.5, "switch", 75.0, "divider_top")):
        place(top, devices[device], x, 35.0)
        width = 4.0 if device == "mirror" else 1.0
        x_gate, x_drain = x + 0.34 + width / 2, x + 0.53 + width
        wire(top, "metal1", [(x + 0.15, 35.0), (x + 0.15, 33.3)], 0.2)
        y_gate = gate_contact(x + 0.34, x + 0.34 + width, top_y, x_gate)
        wire(top, "metal1", [(x_gate, y_gate), (x_gate, 76.2)])
        pbias.append(x_gate)
        drain_y = {"pbias": 76.2, "vref": 77.0, "divider_top": 77.8}[drain_net]
        wire(top, "metal1", [(x_drain, top_y), (x_drain, drain_y)], 0.2)
        if drain_net == "pbias":
            pbias.append(x_drain)
        else:
            track(drain_net, drain_y, [x_drain])
    track("pbias", 76.2, pbias)

    # capacitors, each plate brought down to Metal2 at its left edge
    for name, x, y, size, top_net, bottom_net, y_top, y_bottom in (
            ("cap_reference", 70.0, 82.0, 10.0, "vref", "VSS", 88.0, 84.0),
            ("cap_divider", 70.0, 95.0, 25.0, "divider_top", "sense", 110.0, 103.0),
            ("cap_divider", 102.0, 95.0, 25.0, "sense", "VSS", 113.0, 100.0),
            ("cap_comp", 70.0, 125.0, 60.0, "GATE", "PGND", 155.0, None),
            ("cap_comp", 70.0, 192.0, 60.0, "GATE", "PGND", 222.0, None)):
        place(top, devices[name], x, y)
        rect(top, "topmetal1", x - 3.5, y_top - 1.0, x + 1.5, y_top + 1.0)
        rect(top, "metal5", x - 3.2, y_top - 0.6, x - 2.0, y_top + 0.6)
        rect(top, "topvia1", x - 2.81, y_top - 0.21, x - 2.39, y_top + 0.21)
        stack(x - 2.6, y_top, "metal2", "metal5")
        wire(top, "metal2", [(bus_x[top_net], y_top), (x - 2.6, y_top)])
        via(top, bus_x[top_net], y_top, "metal2", "metal3")
        bus_y[top_net].append(y_top)
        if y_bottom is None:
            label(top, "metal5", bottom_net, x + size / 2, y - 0.3)
            continue
        rect(top, "metal5", x - 1.4, y_bottom - 0.4, x, y_bottom + 0.4)
        stack(x - 1.1, y_bottom, "metal2", "metal5")
        wire(top, "metal2", [(bus_x[bottom_net], y_bottom), (x - 1.1, y_bottom)])
        via(top, bus_x[bottom_net], y_bottom, "metal2", "metal3")
        bus_y[bottom_net].append(y_bottom)

    # C_COMP is split into two MIM halves, because one device may not exceed 5625 um2. Their bottom
    # plates are joined on Metal5.
    rect(top, "metal5", 80.0, 184.0, 120.0, 193.0)

    # buses and ports
    for net, ys in bus_y.items():
        wire(top, "metal3", [(bus_x[net], min(ys)), (bus_x[net], max(ys) + 1.0)])
    for net in ("DRAIN", "NB", "GATE", "VSS"):
        label(top, "metal3", net, bus_x[net], max(bus_y[net]) + 0.5)
    return top


DRAW = {"ring": draw_ring, "pump": draw_pump, "regulator": draw_regulator}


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
    for block in args.blocks:
        write(block, DRAW[block](os.path.join(args.out, "devices", f"{block}.gds")), args.out)
    return 0


if __name__ == "__main__":
    sys.exit(main())
