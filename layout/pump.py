"""Pump: cross-coupled doubler, stage drivers, limiter, I_CH mirror and blocking switch."""

import math

import gdstk

from core import label, make_devices, place, rect, via, wire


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
        "pull_up": ("pmosHV", {"w": "0.5u", "l": "10u", "ng": 1}),
        "flying": ("cmim", {"w": "35u", "l": "35u"}),
        "reservoir": ("cmim", {"w": "49u", "l": "49u"}),
        "limiter_cap": ("cmim", {"w": "14u", "l": "14u"}),
        "ntap": ("ntap1", {"w": "1u", "l": "1u"}),
        "ptap": ("ptap1", {"w": "1u", "l": "1u"}),
    }, devices_path)
    length = {"driver_n": 0.6, "charge": 0.6, "switch_n": 0.6, "inverter_n": 0.6, "unit_n": 4,
              "weak_n": 2, "driver_p": 0.5, "transfer": 0.5, "blocking": 0.5, "switch_p": 0.5,
              "hold_p": 0.5, "limiter": 1, "unit_p": 4, "pull_up": 10}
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
                    "BG", "FSEN"]),
        "p_drain": (10.0, ["DRAIN", "D1A", "PHI", "D1", "STOP", "LIM", "FSEN", "LIMS", "PB", "LIMB"]),
        "p_vcp": (24.0, ["VCP", "T1", "T2", "LIM", "GATE", "PREF", "X"]),
        "p_vhi": (33.0, ["VHI", "GATE", "VCP", "BG", "X", "DRAIN"]),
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
    for index, net in enumerate(["DRAIN", "VSS", "VCP", "LIM"]):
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

    # NMOS row, doubler halves mirrored about x = 0
    x = -10.8
    x = device("n", "switch_n", x, ("BG", "FSEN", "VSS"))
    x = device("n", "unit_n", x, ("VSS", "NB", "PREF"))
    x = device("n", "switch_n", x, ("VCP", "DRAIN", "DRAIN"))
    x = tap("n", "ptap", x + 0.4, "VSS")
    x = device("n", "unit_n", x, ("LIM", "NB", "VSS"))
    x = device("n", "weak_n", x, ("VSS", "LIM", "LIMB"))
    x = device("n", "inverter_n", x, ("STOP", "LIMB", "VSS"))
    x = min(-10.8, gap - x) - gap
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
    x = min(-6.4, gap - x) - gap
    for left, right in ((("D1", "STOP", "D1A"), ("D2", "STOP", "D2A")),
                        (("D1A", "PHI", "DRAIN"), ("D2A", "PHIB", "DRAIN"))):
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
