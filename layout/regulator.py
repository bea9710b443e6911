"""Regulator: drain divider, reference, steering pair and C_COMP."""

import math

import gdstk

from core import METALS, label, make_devices, place, rect, via, wire

PITCH = 0.8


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
        "cap_comp": ("cmim", {"w": "69u", "l": "69u"}),
        "ptap_low": ("ptap1", {"w": "1u", "l": "40u"}),
        "ptap_high": ("ptap1", {"w": "1u", "l": "26u"}),
        "ntap_low": ("ntap1", {"w": "1u", "l": "14.5u"}),
        "ntap_side": ("ntap1", {"w": "1u", "l": "40u"}),
    }, devices_path)
    top = gdstk.Cell("regulator")

    # bus channel, one Metal3 line per net, between the divider array and the devices
    bus_x = {net: 60.0 + index * PITCH for index, net in enumerate(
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
                y, y_end = 272.0 + resistor * PITCH, length[resistor] + 0.28
            else:
                y, y_end = -1.2 - resistor * PITCH, -0.28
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
        y = -1.2 - level[net] * PITCH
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
            ("cap_comp", 70.0, 125.0, 69.0, "GATE", "PGND", 160.0, None)):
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

    # buses and ports
    for net, ys in bus_y.items():
        wire(top, "metal3", [(bus_x[net], min(ys)), (bus_x[net], max(ys) + 1.0)])
    for net in ("DRAIN", "NB", "GATE", "VSS"):
        label(top, "metal3", net, bus_x[net], max(bus_y[net]) + 0.5)
    return top
