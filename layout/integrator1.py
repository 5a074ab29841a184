#!/usr/bin/env python3
"""Draws integrator1 (capacitor array, ota_folded, switches and CMFB) into a GDS, wired by hand."""

import argparse
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import klayout.db as db  # noqa: E402

import capacitors  # noqa: E402
import devices as dv  # noqa: E402
import ota_folded  # noqa: E402
import switches  # noqa: E402
import tech  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

STUB = 0.3          # met3 stubs from pads to spines
SPINE = 0.8         # met4 spines
SPINE_PITCH = 2.0
BUS = 1.0           # met3 bus lines
GAP = 3.0           # between the elements of a column

# Bus lines, at this distance from the array's horizontal axis. The supplies run under
# the array. Each clock runs under it and its complement over it, mirrored about the axis,
# so that the edges of a pair reach the two sides of the array alike and in opposite senses.
BUS_LINES = {"vss": -130.0, "vdd": -132.5, "vcm": -135.0,
             "p1": -137.5, "p2": -140.0, "p1e": -142.5,
             "p1b": 137.5, "p2b": 140.0, "p2e": 142.5}
UNUSED_PORTS = {"p1eb": -145.0, "p2eb": 145.0}

# array exits between the rows of units (um from the array's centre)
LEFT_EXITS = {"plate_inp": -12.5, "plate_fbn": -37.5, "plate_inn": 12.5, "plate_fbp": 37.5}
RIGHT_EXITS = {"right_n": -12.5, "sumn": -37.5, "right_p": 12.5, "sump": 37.5}
OUTPUT_EXITS = {"outp": -62.5, "outn": 62.5}


class Wiring:
    """Spines (vertical met4) and stubs (horizontal met3), with a check that no two nets touch."""

    def __init__(self, cell):
        self.cell = cell
        self.spines = {}
        self.stubs = []
        self.exits = []

    def rect(self, name, x1, y1, x2, y2):
        return dv.rect(self.cell, name, x1, y1, x2, y2)

    def via2(self, x, y):
        # compact landing, for pads on a 0.62 um pitch
        self.rect("via2", x - 0.1, y - 0.1, x + 0.1, y + 0.1)
        self.rect("met2", x - 0.2, y - 0.14, x + 0.2, y + 0.14)
        self.rect("met3", x - 0.2, y - 0.165, x + 0.2, y + 0.165)

    def via3(self, x, y):
        self.rect("via3", x - 0.1, y - 0.1, x + 0.1, y + 0.1)
        self.rect("met3", x - 0.19, y - 0.16, x + 0.19, y + 0.16)
        self.rect("met4", x - 0.2, y - 0.2, x + 0.2, y + 0.2)

    def stub(self, net, x1, x2, y, width=STUB):
        self.stubs.append((net, min(x1, x2), max(x1, x2), y, width))
        return self.rect("met3", min(x1, x2), y - width / 2, max(x1, x2), y + width / 2)

    def exit(self, net, x, y):
        """A met2 line reaching a spine; its stack up to met4 is placed by finish()."""
        self.exits.append((net, x, y))

    def place_exit(self, net, x, y, size=0.8):
        # The stack's met3 must clear the stubs of other nets, so it may slide along the spine.
        for step in range(40):
            candidate = y + (step + 1) // 2 * (1 if step % 2 else -1) * 0.5
            if not any(other != net and u1 < x + size / 2 + 0.3 and x - size / 2 < u2 + 0.3
                       and abs(v - candidate) < size / 2 + width / 2 + 0.315
                       for other, u1, u2, v, width in self.stubs):
                break
        else:
            raise ValueError("no room for the exit of %s at (%g, %g)" % (net, x, y))
        if candidate != y:
            self.rect("met2", x - size / 2, min(y, candidate) - size / 2, x + size / 2, max(y, candidate) + size / 2)
        dv.contact(self.cell, "met2", "met4", x, candidate, size=size)
        self.stubs.append((net, x - size / 2, x + size / 2, candidate, size))
        self.spine(net, x, candidate)

    def spine(self, net, x, y):
        """Claim a point on the spine of `net` at x; spines are drawn by finish()."""
        self.spines.setdefault((net, round(x, 3)), []).append(y)

    def land(self, x, y, towards, escape):
        """via2 from a met2 pad, moved `escape` um along met2 towards x = towards."""
        land = x + (1 if towards > x else -1) * escape
        if escape:
            self.rect("met2", min(x, land) - 0.2, y - 0.14, max(x, land) + 0.2, y + 0.14)
        self.via2(land, y)
        return land

    def to_spine(self, net, x_spine, x, y, layer="met2", escape=0.0):
        """Bring a pad at (x, y) to the spine of `net` at x_spine on a met3 stub."""
        land = x
        if layer == "met2":
            land = self.land(x, y, x_spine, escape)
        elif layer == "met1":
            dv.contact(self.cell, "met1", "met3", x, y, size=0.5)
        self.stub(net, land, x_spine, y)
        self.via3(x_spine, y)
        self.spine(net, x_spine, y)

    def port(self, net, x_end, x, y, layer="met2", escape=0.0):
        """A pad brought out on a short met3 stub that carries its port label."""
        if layer == "met2":
            self.land(x, y, x_end, escape)
        self.stub(net, x, x_end, y)
        end = dv.box(min(x, x_end), y - STUB / 2, max(x, x_end), y + STUB / 2)
        dv.label(self.cell, "met3", net, end)

    def finish(self, bus_y):
        for net, x, y in self.exits:
            self.place_exit(net, x, y)
        for (net, x), ys in self.spines.items():
            low, high = min(ys), max(ys)
            if net in bus_y:
                low, high = min(low, bus_y[net]), max(high, bus_y[net])
                dv.cut_array(self.cell, "via3", x - 0.3, bus_y[net] - 0.3, x + 0.3, bus_y[net] + 0.3, 0.2, 0.2)
            self.rect("met4", x - SPINE / 2, low - SPINE / 2, x + SPINE / 2, high + SPINE / 2)
        self.check(bus_y)

    def check(self, bus_y):
        """Stubs of different nets must keep 0.3 um apart, and so must spines."""
        stubs = sorted(self.stubs, key=lambda stub: stub[3])
        for index, (net, x1, x2, y, width) in enumerate(stubs):
            for other, u1, u2, v, other_width in stubs[index + 1:]:
                if v - y > 2.0:
                    break
                clearance = width / 2 + other_width / 2 + 0.315
                if other != net and u1 < x2 + 0.5 and x1 < u2 + 0.5 and v - y < clearance:
                    raise ValueError("stubs collide: %s and %s" % ((net, x1, x2, y), (other, u1, u2, v)))
        spines = sorted((x, net, min(ys + [bus_y.get(net, min(ys))]), max(ys + [bus_y.get(net, max(ys))]))
                        for (net, x), ys in self.spines.items())
        for (x, net, low, high), (u, other, lower, higher) in zip(spines, spines[1:]):
            if u - x < SPINE + 0.3 and low < higher and lower < high:
                raise ValueError("spines of %s and %s collide at x = %g" % (net, other, x))


def um_box(terminal, transform):
    return dv.um(dv.transformed(terminal, transform)[1])


def centre(box):
    return ((box[0] + box[2]) / 2, (box[1] + box[3]) / 2)


def orientation(facing, flip):
    """Pads are drawn facing left. Facing right mirrors a cell about the y axis; flip
    mirrors it about the x axis, for the p half."""
    if facing < 0:
        return db.Trans(0, flip, 0, 0)
    return db.Trans(2, not flip, 0, 0)


def place_element(parent, child, x_edge, y_edge, sign, facing, flip):
    """Place child with its pad side on x_edge and its near side on y_edge, growing away from
    the axis (sign -1 downwards, +1 upwards). Returns the transform and the next y_edge."""
    turn = orientation(facing, flip)
    bbox = child.bbox().transformed(turn)
    dx = int(round(x_edge * 1000)) - (bbox.right if facing > 0 else bbox.left)
    dy = int(round(y_edge * 1000)) - (bbox.top if sign < 0 else bbox.bottom)
    transform = db.Trans(turn.rot, turn.is_mirror(), dx, dy)
    parent.insert(db.CellInstArray(child.cell_index(), transform))
    moved = bbox.moved(dx, dy)
    next_edge = (moved.bottom / 1000 - GAP) if sign < 0 else (moved.top / 1000 + GAP)
    return transform, next_edge


def bring_pads(wiring, terminals, transform, nets, spine_x, ports=None, port_x=None):
    """Stubs from every pad named in nets to its spine, or to a labelled port end.

    Pads on one column closer than 0.7 um get their via2 staggered along the stub.
    """
    boxes = {name: um_box(terminal, transform) for name, terminal in terminals.items()}
    order = sorted((name for name in boxes if name in nets), key=lambda name: centre(boxes[name])[1])
    previous, staggered = None, False
    for name in order:
        layer = terminals[name][0]
        px, py = centre(boxes[name])
        close = previous is not None and abs(py - previous[1]) < 0.7 and abs(px - previous[0]) < 0.5
        staggered = (not staggered) if close else False
        previous = (px, py)
        net = nets[name]
        if ports and net in ports:
            wiring.port(net, port_x, px, py, layer=layer, escape=1.0 if staggered else 0.0)
            continue
        if layer == "met1":
            wiring.to_spine(net, spine_x[net], px, py, layer="met1")
            continue
        wiring.to_spine(net, spine_x[net], px, py, layer=layer, escape=1.0 if staggered else 0.0)
    return boxes


def spine_positions(nets, start, step):
    positions = {}
    x = start
    for net in nets:
        positions[net] = round(x, 3)
        x += step
    return positions, x


def mim_element(layout, parent, wiring, width, x_edge, y_edge, sign, top_net, bottom_net, spine_x):
    """A MIM with its pads (top on met4, bottom on met3) facing spines on the left."""
    cap = capacitors.mim(layout, "mim_%s_%s" % (top_net, bottom_net), width, width)
    # capm at x from x_edge + 4, so that the top plate's via3 landing keeps 1.34 um from it
    half = width / 2
    x_centre = x_edge + 4.0 + half
    y_centre = y_edge - half - 0.4 if sign < 0 else y_edge + half + 0.4
    dv.place(parent, cap, x_centre, y_centre)
    left = x_centre - half

    # bottom plate: a met3 arm from the plate's left edge at a third of its height
    y_bottom = y_centre - sign * width / 6
    wiring.rect("met3", left - 1.0, y_bottom - 0.4, left, y_bottom + 0.4)
    wiring.stub(bottom_net, spine_x[bottom_net], left - 1.0, y_bottom)
    wiring.via3(spine_x[bottom_net], y_bottom)
    wiring.spine(bottom_net, spine_x[bottom_net], y_bottom)

    # top plate: met4 out past the plate, down to met3 clear of the capm
    y_top = y_centre + sign * width / 6
    landing = left - 2.6
    wiring.rect("met4", landing - 0.3, y_top - 0.4, left + 1.0, y_top + 0.4)
    wiring.rect("via3", landing - 0.1, y_top - 0.1, landing + 0.1, y_top + 0.1)
    wiring.rect("met3", landing - 0.3, y_top - 0.2, landing + 0.3, y_top + 0.2)
    wiring.stub(top_net, spine_x[top_net], landing, y_top)
    wiring.via3(spine_x[top_net], y_top)
    wiring.spine(top_net, spine_x[top_net], y_top)
    next_edge = y_centre - half - 0.4 - GAP if sign < 0 else y_centre + half + 0.4 + GAP
    return next_edge


def draw_integrator1(layout):
    top = layout.create_cell("integrator1")
    wiring = Wiring(top)
    bus_y = dict(BUS_LINES)

    array, collectors = capacitors.draw_array(layout)
    dv.place(top, array, 0, 0)
    boxes = {net: dv.um(box) for net, (_, box) in collectors.items()}

    boot, boot_terms = switches.draw_switch_boot(layout)
    gate, gate_terms = switches.draw_switch_boot_gate(layout)
    reset, reset_terms = switches.draw_nfet_switch(layout, 5, 0.18)
    plate, plate_terms = switches.draw_nfet_switch(layout, 2, 0.18)
    small, small_terms = switches.draw_nfet_switch(layout, 1, 0.18)
    resistor, resistor_terms = dv.res_high_po(layout, 86, segments=3)
    ota, ota_terms = ota_folded.draw_ota_folded(layout)

    # left spines, between the input column and the array
    left_nets = ["plate_inp", "plate_fbn", "iso_inp", "reset_gate", "vcm", "vss", "vdd", "p2", "p2b",
                 "p1", "p1b"]
    left_x, x = spine_positions(left_nets, boxes["plate_inp"][0] - 6.0, -SPINE_PITCH)
    for net, twin in (("plate_inp", "plate_inn"), ("plate_fbn", "plate_fbp"), ("iso_inp", "iso_inn")):
        left_x[twin] = left_x[net]
    column = x - 1.0
    port_x = column + 1.0

    for net, y in LEFT_EXITS.items():
        collector = boxes[net]
        wiring.rect("met2", left_x[net] - 0.5, y - 0.5, collector[2], y + 0.5)
        dv.cut_array(top, "via2", collector[0] + 0.3, y - 0.3, collector[2] - 0.3, y + 0.3, 0.2, 0.2)
        wiring.exit(net, left_x[net], y)

    # input column: the reset bootstrap on the axis, each half mirrored about it
    transform, _ = place_element(top, gate, column, 2.0, -1, +1, False)
    bring_pads(wiring, gate_terms, transform,
               {"a": "vcm", "gate": "reset_gate", "ph": "p2", "phb": "p2b", "vdd": "vdd", "vss": "vss"}, left_x)
    reset_band = dv.um(gate.bbox().transformed(transform))
    for sign in (-1, 1):
        flip = sign > 0
        n = sign < 0
        data_in, data_fb = ("inp", "fbn") if n else ("inn", "fbp")
        iso, plate_in, plate_fb = ("iso_inp", "plate_inp", "plate_fbn") if n else ("iso_inn", "plate_inn", "plate_fbp")
        y_edge = (reset_band[1] if n else reset_band[3]) + sign * GAP

        # sampling switch and reset of Cin, its isolation resistor, then those of Cfb
        clocks = {"ph": "p1", "phb": "p1b", "vdd": "vdd", "vss": "vss"}
        elements = [
            (boot, boot_terms, {"a": data_in, "b": iso, **clocks}, {data_in}),
            (reset, reset_terms, {"d": "vcm", "g": "reset_gate", "s": plate_in, "b": "vss"}, None),
            (resistor, resistor_terms, {"a": iso, "b": plate_in}, None),
            (boot, boot_terms, {"a": data_fb, "b": plate_fb, **clocks}, {data_fb}),
            (reset, reset_terms, {"d": "vcm", "g": "reset_gate", "s": plate_fb, "b": "vss"}, None),
        ]
        for element, terminals, nets, ports in elements:
            transform, y_edge = place_element(top, element, column, y_edge, sign, +1, flip)
            bring_pads(wiring, terminals, transform, nets, left_x, ports=ports, port_x=port_x if ports else None)

    # right plates: spines past the array's collectors, then their switches. The clock
    # spines p1e and p2e lie beyond the right-plate and summing spines, so that those
    # nets meet a clock only in short crossings next to their switches.
    right_nets = ["sumn", "sump", "right_n", "right_p", "vcmi", "vss", "p1e", "p2e", "outn"]
    right_x, x = spine_positions(right_nets, max(box[2] for box in boxes.values()) + 3.0, SPINE_PITCH)
    column = x + 1.0
    for net, y in RIGHT_EXITS.items():
        collector = boxes[net]
        x_collector = (collector[0] + collector[2]) / 2
        dv.contact(top, "met3", "met4", x_collector, y, size=0.8)
        wiring.stub(net, x_collector, right_x[net], y, width=0.8)
        wiring.via3(right_x[net], y)
        wiring.spine(net, right_x[net], y)
    for sign in (-1, 1):
        flip = sign > 0
        n = sign < 0
        right, summing = ("right_n", "sumn") if n else ("right_p", "sump")
        y_edge = -18.0 if n else 18.0
        transform, y_edge = place_element(top, plate, column, y_edge, sign, -1, flip)
        bring_pads(wiring, plate_terms, transform, {"d": right, "g": "p1e", "s": "vcmi", "b": "vss"}, right_x)
        y_edge = -42.0 if n else 42.0
        transform, y_edge = place_element(top, plate, column, y_edge, sign, -1, flip)
        bring_pads(wiring, plate_terms, transform, {"d": right, "g": "p2e", "s": summing, "b": "vss"}, right_x)
    column_right = column + plate.dbbox().width() + 4.0

    # OTA, inputs on its left edge facing the summing spines
    inputs = (dv.um(ota_terms["inp"][1])[1] + dv.um(ota_terms["inn"][1])[3]) / 2
    ota_x = column_right - ota.dbbox().left
    ota_y = -inputs
    transform = dv.place(top, ota, ota_x, ota_y)
    ota_box = dv.um(ota.bbox().transformed(transform))
    bring_pads(wiring, {"inp": ota_terms["inp"], "inn": ota_terms["inn"]}, transform,
               {"inp": "sump", "inn": "sumn"}, right_x)

    # CMFB spines right of the OTA
    cmfb_nets = ["outp", "outn", "vdd", "vss", "cmfb", "cmref", "vcm", "refresh_gate", "p1", "p1b", "p2",
                 "p2b", "refresh_p", "refresh_top_p"]
    cmfb_x, x = spine_positions(cmfb_nets, ota_box[2] + 4.0, SPINE_PITCH)
    cmfb_x["refresh_n"] = cmfb_x["refresh_p"]
    cmfb_x["refresh_top_n"] = cmfb_x["refresh_top_p"]
    column = x + 1.0
    ota_pads = {name: name for name in ("outp", "outn", "vdd", "cmfb", "cmref", "vss", "ibias")}
    bring_pads(wiring, {name: ota_terms[name] for name in ota_pads}, transform, ota_pads, cmfb_x,
               ports={"ibias"}, port_x=ota_box[2] + 2.0)

    # outputs back to the array: outp under the OTA, outn over it
    y = OUTPUT_EXITS["outp"]
    if ota_box[1] < y + 2.0:
        raise ValueError("ota_folded reaches down to %g, over the outp line at %g" % (ota_box[1], y))
    collector = boxes["outp"]
    wiring.rect("met2", collector[0], y - 0.5, cmfb_x["outp"] + 0.5, y + 0.5)
    dv.cut_array(top, "via2", collector[0] + 0.3, y - 0.3, collector[2] - 0.3, y + 0.3, 0.2, 0.2)
    wiring.exit("outp", cmfb_x["outp"], y)
    y = OUTPUT_EXITS["outn"]
    collector = boxes["outn"]
    wiring.rect("met2", collector[0], y - 0.5, right_x["outn"] + 0.5, y + 0.5)
    dv.cut_array(top, "via2", collector[0] + 0.3, y - 0.3, collector[2] - 0.3, y + 0.3, 0.2, 0.2)
    wiring.exit("outn", right_x["outn"], y)
    over = ota_box[3] + 4.0
    wiring.stub("outn", right_x["outn"], cmfb_x["outn"], over, width=0.8)
    for x in (right_x["outn"], cmfb_x["outn"]):
        wiring.via3(x, over)
    wiring.spine("outn", right_x["outn"], over)
    wiring.spine("outn", cmfb_x["outn"], over)

    # CMFB column: refresh bootstrap on the axis, each half mirrored about it
    transform, _ = place_element(top, gate, column, 2.0, -1, -1, False)
    bring_pads(wiring, gate_terms, transform,
               {"a": "vcm", "gate": "refresh_gate", "ph": "p1", "phb": "p1b", "vdd": "vdd", "vss": "vss"}, cmfb_x)
    refresh_band = dv.um(gate.bbox().transformed(transform))
    for sign in (-1, 1):
        flip = sign > 0
        n = sign < 0
        out, refresh, refresh_top = ("outp", "refresh_p", "refresh_top_p") if n else ("outn", "refresh_n", "refresh_top_n")
        y_edge = (refresh_band[1] if n else refresh_band[3]) + sign * GAP

        transform, y_edge = place_element(top, boot, column, y_edge, sign, -1, flip)
        bring_pads(wiring, boot_terms, transform,
                   {"a": out, "b": refresh, "ph": "p2", "phb": "p2b", "vdd": "vdd", "vss": "vss"}, cmfb_x)
        transform, y_edge = place_element(top, reset, column, y_edge, sign, -1, flip)
        bring_pads(wiring, reset_terms, transform,
                   {"d": "vcm", "g": "refresh_gate", "s": refresh, "b": "vss"}, cmfb_x)
        transform, y_edge = place_element(top, small, column, y_edge, sign, -1, flip)
        bring_pads(wiring, small_terms, transform,
                   {"d": refresh_top, "g": "p1", "s": "cmref", "b": "vss"}, cmfb_x)
        transform, y_edge = place_element(top, small, column, y_edge, sign, -1, flip)
        bring_pads(wiring, small_terms, transform,
                   {"d": refresh_top, "g": "p2", "s": "cmfb", "b": "vss"}, cmfb_x)
        y_edge = mim_element(layout, top, wiring, 15.66, column, y_edge, sign, "cmfb", out, cmfb_x)
        y_edge = mim_element(layout, top, wiring, 11.03, column, y_edge, sign, refresh_top, refresh, cmfb_x)

    # array dummies to the substrate
    join = boxes["vss"]
    x = (join[0] + join[2]) / 2
    dv.cut_array(top, "via3", x - 0.6, bus_y["vss"] - 0.3, x + 0.6, bus_y["vss"] + 0.3, 0.2, 0.2)
    wiring.rect("met4", x - 1.0, bus_y["vss"] - BUS / 2, x + 1.0, join[3])

    # bus lines from the left spines to the CMFB spines, and the stubs of the unused ports
    spine_xs = [x for _, x in wiring.spines]
    x1, x2 = min(spine_xs) - 6.0, max(spine_xs) + 2.0
    for net, y in bus_y.items():
        wiring.rect("met3", x1, y - BUS / 2, x2, y + BUS / 2)
        dv.label(top, "met3", net, dv.box(x1, y - BUS / 2, x1 + 4.0, y + BUS / 2))
    for net, y in UNUSED_PORTS.items():
        stub = dv.box(x1, y - BUS / 2, x1 + 4.0, y + BUS / 2)
        wiring.rect("met3", *dv.um(stub))
        dv.label(top, "met3", net, stub)

    # ports on the spines
    for net, spines in (("vcmi", right_x), ("outp", cmfb_x), ("outn", cmfb_x)):
        x = spines[net]
        ys = wiring.spines[(net, round(x, 3))]
        dv.label(top, "met4", net, dv.box(x - SPINE / 2, min(ys), x + SPINE / 2, min(ys) + 1.0))
    wiring.finish(bus_y)
    return top


def write_png(gds, png):
    import klayout.lay as lay

    view = lay.LayoutView()
    view.load_layout(gds, True)
    properties = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A", "libs.tech", "klayout",
                              "tech", "sky130A.lyp")
    if os.path.exists(properties):
        view.load_layer_props(properties)
    view.set_config("text-visible", "false")
    view.set_config("background-color", "#ffffff")
    view.max_hier()
    view.zoom_fit()
    view.save_image(png, 1400, 700)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--output", default=os.path.join(ROOT, "build", "gds", "integrator1.gds"))
    parser.add_argument("--png", help="also draw the layout into this PNG file")
    arguments = parser.parse_args()

    layout = tech.new_layout()
    draw_integrator1(layout)
    os.makedirs(os.path.dirname(os.path.abspath(arguments.output)), exist_ok=True)
    layout.write(arguments.output)
    if arguments.png:
        write_png(arguments.output, arguments.png)


if __name__ == "__main__":
    main()
