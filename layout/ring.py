"""Ring oscillator of the failsafe section: five starved stages in a row, then the phase buffers."""

import gdstk

from core import METALS, label, make_devices, place, rect, via, wire

PITCH = 13.5
BUFFER_X = 5 * PITCH
WIDTH = 0.2


def stack(cell, x, y, bottom, top):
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
    stack(cell, centre, y, "metal1", top)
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
    right = BUFFER_X + 30.5

    # five identical stages
    for stage in range(5):
        x = stage * PITCH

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
             WIDTH)
        wire(top, "metal1", [(x + 4.53, p_row), (x + 4.53, 5.5), (x + 10.05, 5.5), (x + 10.05, p_row)], WIDTH)
        gate_pad(top, x + 10.14, x + 10.74, n_row - 0.18, True)
        gate_pad(top, x + 10.24, x + 10.74, p_row + 1.18, False)
        wire(top, "metal2", [(x + 10.44, nb_y), (x + 10.44, 5.0), (x + 10.49, 5.0), (x + 10.49, p_row + 1.48)],
             WIDTH)

        # output node, parking switch and timing cap
        place(top, device["switch_n"], x + 11.6, n_row)
        wire(top, "metal1", [(x + 10.93, n_row + 0.5), (x + 10.93, p_row)], WIDTH)
        wire(top, "metal1", [(x + 10.93, 3.0), (x + 11.75, 3.0), (x + 11.75, n_row + 0.5)], WIDTH)
        wire(top, "metal1", [(x + 12.73, n_row), (x + 12.73, vss_y)], 0.16)
        stack(top, x + 11.75, 3.0, "metal1", "metal2")
        wire(top, "metal2", [(x + 11.75, 3.0), (x + 11.75, cap_via_y)], WIDTH)
        pad_x, _ = gate_pad(top, x + 11.94, x + 12.54, n_row - 0.18, True)
        wire(top, "metal2", [(pad_x, nb_y), (pad_x, fsenb_y)], WIDTH)
        stack(top, pad_x, fsenb_y, "metal2", "metal3")

        place(top, device["cap"], x + 1.0, 2.0)
        rect(top, "metal5", x + 1.7, vss_y - 0.2, x + 2.3, 2.0)
        stack(top, x + 2.0, vss_y, "metal1", "metal5")
        stack(top, x + 11.75, cap_via_y, "metal2", "metal5")
        rect(top, "metal5", x + 11.44, cap_via_y - 0.31, x + 12.06, cap_via_y + 0.31)
        rect(top, "topvia1", x + 11.54, cap_via_y - 0.21, x + 11.96, cap_via_y + 0.21)
        rect(top, "topmetal1", x + 6.0, cap_via_y - 0.82, x + 12.57, cap_via_y + 0.82)

        # output to the next stage's input; the fifth drives the buffer
        target = x + PITCH + 10.44 if stage < 4 else BUFFER_X + 19.20
        stack(top, x + 11.75, link_y, "metal2", "metal3")
        stack(top, target, link_y, "metal2", "metal3")
        wire(top, "metal3", [(x + 11.75, link_y), (target, link_y)])

    # N1 back to the first stage on Metal4, over every stage's Metal3
    stack(top, 10.49, wrap_y, "metal2", "metal4")
    stack(top, BUFFER_X + 19.25, wrap_y, "metal2", "metal4")
    wire(top, "metal4", [(10.49, wrap_y), (BUFFER_X + 19.25, wrap_y)])

    # starved buffer, four units each side
    x = BUFFER_X
    place(top, device["buffer_n"], x, n_row)
    place(top, device["buffer_p"], x, p_row)
    for finger in (0.15, 8.91, 17.67):
        wire(top, "metal1", [(x + finger, n_row), (x + finger, vss_y)], 0.16)
        wire(top, "metal1", [(x + finger, p_row + 4), (x + finger, drain_y)], 0.16)
    for finger in (4.53, 13.29):
        wire(top, "metal1", [(x + finger, n_row + 2), (x + finger, 4.5)], WIDTH)
        wire(top, "metal1", [(x + finger, p_row), (x + finger, 5.5)], WIDTH)
    gate_pad(top, x + 4.72, x + 8.72, n_row - 0.18, True, "metal3")
    gate_pad(top, x + 4.72, x + 8.72, p_row + 4.18, False, "metal3")
    rect(top, "gatpoly", x + 0.34, n_row - 0.63, x + 17.48, n_row - 0.15)
    rect(top, "gatpoly", x + 0.34, p_row + 4.15, x + 17.48, p_row + 4.63)

    place(top, device["switch_n"], x + 18.56, n_row)
    place(top, device["switch_p"], x + 18.66, p_row)
    wire(top, "metal1", [(x + 4.53, 4.5), (x + 18.71, 4.5), (x + 18.71, n_row + 0.5)], WIDTH)
    wire(top, "metal1", [(x + 4.53, 5.5), (x + 18.81, 5.5), (x + 18.81, p_row)], WIDTH)
    gate_pad(top, x + 18.90, x + 19.50, n_row - 0.18, True)
    gate_pad(top, x + 19.00, x + 19.50, p_row + 1.18, False)
    wire(top, "metal2", [(x + 19.20, nb_y), (x + 19.20, 5.0), (x + 19.25, 5.0), (x + 19.25, p_row + 1.48)],
         WIDTH)

    # B1 parked high by FSEN low; its pSD joins the switch's to avoid a notch
    place(top, device["park_p"], x + 20.35, p_row)
    rect(top, "psd", x + 19.9, p_row - 0.4, x + 20.3, p_row + 0.9)
    wire(top, "metal1", [(x + 19.69, n_row + 0.5), (x + 19.69, p_row)], WIDTH)
    wire(top, "metal1", [(x + 19.69, 5.0), (x + 20.5, 5.0), (x + 20.5, p_row)], WIDTH)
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
        wire(top, "metal1", [(output, n_row + 0.5), (output, p_row)], WIDTH)
        gate_pad(top, lower - length / 2, lower + length / 2, n_row - 0.18, True)
        gate_pad(top, upper - (length - offset) / 2, upper + (length - offset) / 2, p_row + height + 0.18, False)
        wire(top, "metal2", [(lower, nb_y), (lower, 5.0), (upper, 5.0), (upper, p_row + height + 0.48)], WIDTH)
        stack(top, output, 4.0, "metal1", "metal2")

    stack(top, x + 19.69, 4.0, "metal1", "metal2")
    wire(top, "metal2", [(x + 19.69, 4.0), (x + 23.04, 4.0)], WIDTH)
    wire(top, "metal2", [(x + 23.53, 4.0), (x + 25.64, 4.0)], WIDTH)
    stack(top, x + 28.44, fsen_y, "metal2", "metal3")
    wire(top, "metal3", [(fsen_x, fsen_y), (x + 28.44, fsen_y)])
    wire(top, "metal2", [(x + 29.13, 4.0), (x + 29.13, fsenb_y)], WIDTH)
    stack(top, x + 29.13, fsenb_y, "metal2", "metal3")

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
