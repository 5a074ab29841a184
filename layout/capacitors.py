"""MIM capacitors of integrator1: the 1 pF unit, its trimmed sibling and the common-centroid array."""

import klayout.db as db

from tech import box, layer

UNIT_UM = 22.21      # 1 pF
TRIM_L_UM = 5.665    # the last 0.26 pF of CI1
PITCH_UM = 25.0      # keeps 1.34 um of met3 between a tab and the next capm

PLATE_ENCLOSURE = 0.2
TAB_UM = 0.6
VIA2_UM = 0.2
VIA3_UM = 0.2
VIA4_UM = 0.8

# Slot map of the array, top row first. The p half of every capacitor is the n half turned
# by 180 degrees about the centre, and each capacitor's n units sum to the centre, so both
# halves share one centroid. The two trimmed CI1 units share the centre slot. The border is
# a ring of dummies, and D inside fills the slots that the parity of the sums leaves over.
#   A/a Cin n/p, B/b Cfb n/p, C/c CI1 n/p, T trimmed CI1 pair, D dummy
SLOT_MAP = """
D D D D D D D D D D D D D D D D D
D D c c c C C c c C C c C c C D D
D C C C C c c b C c c C c C c C D
D C c c C c B A a B c C C c C c D
D c D C C C c a T A C c c c D C D
D C c C c c C b A a b C c C C c D
D c C c C c C C c B C C c c c c D
D D c C c C c c C C c c C C C D D
D D D D D D D D D D D D D D D D D
"""

# top plate, bottom plate, half (n turns R0, p turns R180)
SLOT_NETS = {
    "A": ("right_n", "plate_inp", "n"),
    "a": ("right_p", "plate_inn", "p"),
    "B": ("right_n", "plate_fbn", "n"),
    "b": ("right_p", "plate_fbp", "p"),
    "C": ("sumn", "outp", "n"),
    "c": ("sump", "outn", "p"),
    "D": ("vss", "vss", "n"),
}

# met5 strips over each row carry the top plates, met2 tracks under it the bottom plates
# (offsets from the row centre, point-symmetric between the halves)
STRIPS = {"right_n": -8.0, "sumn": -4.0, "vss": 0.0, "sump": 4.0, "right_p": 8.0}
TRACKS = {"plate_inp": -9.0, "plate_fbn": -6.0, "outp": -3.0, "vss": 0.0,
          "outn": 3.0, "plate_fbp": 6.0, "plate_inn": 9.0}
STRIP_WIDTH = 2.0
TRACK_WIDTH = 1.0

# collectors beside the array: bottom plates of the left plates on met3 at the left,
# outputs on met3 and top plates on met4 at the right
LEFT_COLLECTORS = ["vss", "plate_inn", "plate_fbp", "plate_fbn", "plate_inp"]
RIGHT_BOTTOM_COLLECTORS = ["outp", "outn"]
RIGHT_TOP_COLLECTORS = ["sumn", "sump", "right_n", "right_p", "vss"]
COLLECTOR_WIDTH = 3.0
COLLECTOR_PITCH = 6.0
COLLECTOR_CLEARANCE = 4.0


def via_array(cell, via, x1, y1, x2, y2, size, pitch):
    """Vias of one size on a pitch, centred in the box given."""
    columns = max(1, int((x2 - x1 - size) / pitch) + 1)
    rows = max(1, int((y2 - y1 - size) / pitch) + 1)
    x0 = (x1 + x2) / 2 - (columns - 1) * pitch / 2
    y0 = (y1 + y2) / 2 - (rows - 1) * pitch / 2
    for column in range(columns):
        for row in range(rows):
            cell.shapes(via).insert(square(x0 + column * pitch, y0 + row * pitch, size))


def mim(layout, name, width, length, tab=False, y_offset=0.0):
    """One cap_mim_m3_1 of capm width x length, centred at (0, y_offset).

    The bottom plate is met3 with 0.2 um around the capm, and with tab=True a 0.6 um strip
    on its right for the via2 to the tracks. The top plate is met4 over via3 on odd um.
    The via4 above it sit on even um, because Magic splits a MIM contact under a via4 into
    slivers that fail its contact width.
    """
    cell = layout.create_cell(name)
    x1, x2 = -width / 2, width / 2
    y1 = round((y_offset - length / 2) / 0.005) * 0.005
    y2 = y1 + length
    cell.shapes(layer(layout, "capm")).insert(box(x1, y1, x2, y2))
    right = x2 + PLATE_ENCLOSURE + (TAB_UM if tab else 0.0)
    cell.shapes(layer(layout, "met3")).insert(
        box(x1 - PLATE_ENCLOSURE, y1 - PLATE_ENCLOSURE, right, y2 + PLATE_ENCLOSURE))
    inset = PLATE_ENCLOSURE
    cell.shapes(layer(layout, "met4")).insert(box(x1 + inset, y1 + inset, x2 - inset, y2 - inset))
    via3 = layer(layout, "via3")
    for x in odd_between(x1 + 0.9, x2 - 0.9):
        for y in odd_between(y1 + 0.9, y2 - 0.9):
            cell.shapes(via3).insert(square(x, y, VIA3_UM))
    return cell


def odd_between(low, high):
    """Odd whole numbers of um in [low, high]."""
    first = int(low // 1)
    return [value for value in range(first, int(high // 1) + 1) if value % 2 and low <= value <= high]


def square(x, y, size):
    """A via of the given size centred on (x, y) snapped to the grid."""
    x = round(x / 0.005) * 0.005
    y = round(y / 0.005) * 0.005
    return box(x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def unit_cells(layout):
    unit = mim(layout, "mim_unit", UNIT_UM, UNIT_UM, tab=True)
    trim = mim(layout, "mim_trim", UNIT_UM, TRIM_L_UM, tab=True, y_offset=STRIPS["sumn"])
    return unit, trim


def slot_map():
    rows = [line.split() for line in SLOT_MAP.strip().splitlines()]
    height = len(rows)
    width = len(rows[0])
    slots = {}
    for row_index, row in enumerate(rows):
        for column_index, code in enumerate(row):
            slots[(column_index - width // 2, height // 2 - row_index)] = code
    return slots, width, height


def slot_units(slots):
    """Every capacitor unit of the array as (x, y, top, bottom, half, trimmed), in um."""
    units = []
    for (column, row), code in sorted(slots.items()):
        x, y = column * PITCH_UM, row * PITCH_UM
        if code == "T":
            units.append((x, y, "sumn", "outp", "n", True))
            units.append((x, y, "sump", "outn", "p", True))
        else:
            top, bottom, half = SLOT_NETS[code]
            units.append((x, y, top, bottom, half, False))
    return units


def check_centroids(slots):
    """Each capacitor's n units must sum to the array's centre, and its p units must be
    the n units turned by 180 degrees."""
    for n, p in (("A", "a"), ("B", "b"), ("C", "c")):
        units = [position for position, code in slots.items() if code == n]
        turned = sorted((-x, -y) for x, y in units)
        if sorted(position for position, code in slots.items() if code == p) != turned:
            raise ValueError("the p units of %s are not its n units turned about the centre" % n)
        if sum(x for x, _ in units) or sum(y for _, y in units):
            raise ValueError("the units of %s are not centred" % n)


def draw_array(layout, name="mim_array"):
    """The common-centroid array of Cin, Cfb and CI1 of both halves in a ring of dummies.

    Returns the cell and, for each net, the collector boxes in um as {net: (layer, box)}.
    """
    unit, trim = unit_cells(layout)
    cell = layout.create_cell(name)
    slots, columns, rows = slot_map()
    check_centroids(slots)
    units = slot_units(slots)

    half_width = (columns // 2) * PITCH_UM + UNIT_UM / 2 + PLATE_ENCLOSURE + TAB_UM
    half_height = (rows // 2) * PITCH_UM + UNIT_UM / 2 + PLATE_ENCLOSURE

    met2, met3, met4, met5 = (layer(layout, name) for name in ("met2", "met3", "met4", "met5"))
    via2, via4 = layer(layout, "via2"), layer(layout, "via4")
    dbu = layout.dbu

    # units
    for x, y, top, bottom, half, trimmed in units:
        rotation = db.Trans.R0 if half == "n" else db.Trans.R180
        placed = trim if trimmed else unit
        cell.insert(db.CellInstArray(placed.cell_index(),
                                     db.Trans(rotation, int(round(x / dbu)), int(round(y / dbu)))))

    # vias to the strips and tracks
    row_nets = {}
    for x, y, top, bottom, half, trimmed in units:
        sign = 1 if half == "n" else -1
        top_y = y + STRIPS[top]
        for offset in (-8.0, -4.0, 0.0, 4.0, 8.0):
            cell.shapes(via4).insert(square(x + offset, top_y, VIA4_UM))
        tab_x = x + sign * (UNIT_UM / 2 + PLATE_ENCLOSURE + TAB_UM / 2)
        bottom_y = y + TRACKS[bottom]
        for step in (-0.2, 0.2) if not trimmed else (0.0,):
            via_y = bottom_y + step
            cell.shapes(via2).insert(square(tab_x, via_y, VIA2_UM))
        nets = row_nets.setdefault(y, (set(), set()))
        nets[0].add(top)
        nets[1].add(bottom)

    # collector positions
    left_x = {}
    edge = -half_width - COLLECTOR_CLEARANCE
    for index, net in enumerate(LEFT_COLLECTORS):
        centre = edge - COLLECTOR_WIDTH / 2 - index * COLLECTOR_PITCH
        left_x[net] = centre
    right_bottom_x = {}
    edge = half_width + COLLECTOR_CLEARANCE
    for index, net in enumerate(RIGHT_BOTTOM_COLLECTORS):
        right_bottom_x[net] = edge + COLLECTOR_WIDTH / 2 + index * COLLECTOR_PITCH
    right_top_x = {}
    edge = edge + len(RIGHT_BOTTOM_COLLECTORS) * COLLECTOR_PITCH
    for index, net in enumerate(RIGHT_TOP_COLLECTORS):
        right_top_x[net] = edge + COLLECTOR_WIDTH / 2 + index * COLLECTOR_PITCH

    # strips and tracks, each from the array's far side to its collector
    spans = {}
    for y, (tops, bottoms) in sorted(row_nets.items()):
        for net in tops:
            strip_y = y + STRIPS[net]
            x_end = right_top_x[net] + COLLECTOR_WIDTH / 2 + 0.5
            cell.shapes(met5).insert(box(-half_width, strip_y - STRIP_WIDTH / 2,
                                         x_end, strip_y + STRIP_WIDTH / 2))
            via_array(cell, via4, right_top_x[net] - COLLECTOR_WIDTH / 2 + 0.3, strip_y - 0.7,
                      right_top_x[net] + COLLECTOR_WIDTH / 2 - 0.3, strip_y + 0.7, VIA4_UM, 1.6)
            spans.setdefault(("top", net), []).append(strip_y)
        for net in bottoms:
            track_y = y + TRACKS[net]
            if net in left_x:
                x_start = left_x[net] - COLLECTOR_WIDTH / 2
                x_end = half_width
                collector_x = left_x[net]
            else:
                x_start = -half_width
                x_end = right_bottom_x[net] + COLLECTOR_WIDTH / 2
                collector_x = right_bottom_x[net]
            cell.shapes(met2).insert(box(x_start, track_y - TRACK_WIDTH / 2,
                                         x_end, track_y + TRACK_WIDTH / 2))
            via_array(cell, via2, collector_x - COLLECTOR_WIDTH / 2 + 0.2, track_y - 0.4,
                      collector_x + COLLECTOR_WIDTH / 2 - 0.2, track_y + 0.4, VIA2_UM, 0.4)
            spans.setdefault(("bottom", net), []).append(track_y)

    # collectors
    ports = {}
    for (side, net), ys in spans.items():
        if side == "top":
            x, metal, layer_name = right_top_x[net], met4, "met4"
            margin = STRIP_WIDTH / 2
        else:
            x = left_x.get(net, right_bottom_x.get(net))
            metal, layer_name = met3, "met3"
            margin = TRACK_WIDTH / 2 + 0.2
        collector = box(x - COLLECTOR_WIDTH / 2, min(ys) - margin, x + COLLECTOR_WIDTH / 2, max(ys) + margin)
        cell.shapes(metal).insert(collector)
        key = net if side == "bottom" or net != "vss" else "vss_top"
        ports[key] = (layer_name, collector)

    # dummy plates joined under the array, so that every dummy is shorted
    join_y = -half_height - 4.0
    left = left_x["vss"]
    right = right_top_x["vss"]
    bottom_collector = ports["vss"][1]
    top_collector = ports.pop("vss_top")[1]
    cell.shapes(met3).insert(box(left - COLLECTOR_WIDTH / 2, join_y - 1.5,
                                 left + COLLECTOR_WIDTH / 2, bottom_collector.top * dbu))
    cell.shapes(met4).insert(box(right - COLLECTOR_WIDTH / 2, join_y - 1.5,
                                 right + COLLECTOR_WIDTH / 2, top_collector.top * dbu))
    join = box(left - COLLECTOR_WIDTH / 2, join_y - 1.5, right + COLLECTOR_WIDTH / 2, join_y + 1.5)
    cell.shapes(met4).insert(join)
    via_array(cell, layer(layout, "via3"), left - 1.2, join_y - 1.2, left + 1.2, join_y + 1.2, VIA3_UM, 0.4)
    ports["vss"] = ("met4", join)
    return cell, ports
