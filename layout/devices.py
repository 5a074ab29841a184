"""SKY130 device primitives for klayout.db: MOS, taps, wells, res_high_po, MIM, via stacks and channel routing."""

# Every generator returns (cell, terminals), where a terminal is
# (layer name, klayout.db.Box) in database units (1 nm) and in the cell's own
# coordinates. moved() and transformed() carry it to the parent.

import math

import klayout.db as db

try:
    from .tech import box, layer
except ImportError:
    from tech import box, layer

GRID = 0.005

# contact and via rules (size, spacing)
LICON = (0.17, 0.17)
MCON = (0.17, 0.19)
VIA1 = (0.15, 0.17)
VIA2 = (0.20, 0.20)
VIA3 = (0.20, 0.20)

# enclosure of each cut by the metal below and above, worst side
CUT_BELOW = {"mcon": 0.0, "via1": 0.085, "via2": 0.085, "via3": 0.09}
CUT_ABOVE = {"mcon": 0.06, "via1": 0.085, "via2": 0.065, "via3": 0.065}
CUT_SIZE = {"mcon": MCON, "via1": VIA1, "via2": VIA2, "via3": VIA3}
METALS = ["li", "met1", "met2", "met3", "met4"]
CUTS = ["mcon", "via1", "via2", "via3"]

# MOS row
SD_WIDTH = 0.34     # source/drain column, room for a met1 strip that takes via1
GATE_BAR = 0.25     # diffusion to gate contact bar
STRAP_GAP = 0.30    # gate pad to drain strap, diffusion to source strap
STRAP_TOP = GATE_BAR + 0.33 + 0.03 + STRAP_GAP  # diffusion top to drain strap


def snap(value):
    return round(value / GRID) * GRID


def snap_down(value):
    return math.floor(value / GRID + 1e-6) * GRID


def um(dbox):
    """A database box as (x1, y1, x2, y2) in um."""
    return (dbox.left / 1000, dbox.bottom / 1000, dbox.right / 1000, dbox.top / 1000)


def moved(terminal, x, y):
    """A terminal shifted by (x, y) um, as after placing its cell there."""
    name, dbox = terminal
    return (name, dbox.moved(int(round(x * 1000)), int(round(y * 1000))))


def rect(cell, name, x1, y1, x2, y2):
    """Draw a rectangle in um on a named layer and return its box."""
    shape = box(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))
    cell.shapes(layer(cell.layout(), name)).insert(shape)
    return shape


def label(cell, name, text, dbox):
    """Port label at the centre of a metal box, on the label datatype of `name` (e.g. met1 -> 68/5)."""
    centre = dbox.center()
    cell.shapes(layer(cell.layout(), name + "_label")).insert(db.Text(text, centre.x, centre.y))


def place(parent, child, x, y, mirror_x=False, rotate=0):
    """Place child at (x, y) um; mirror_x flips it about the x axis before the rotation."""
    transform = db.Trans(rotate // 90, mirror_x, int(round(x * 1000)), int(round(y * 1000)))
    parent.insert(db.CellInstArray(child.cell_index(), transform))
    return transform


def transformed(terminal, transform):
    name, dbox = terminal
    return (name, dbox.transformed(transform))


def cut_positions(low, high, size, space):
    """Lower edges of the cuts that fit in [low, high], centred on the grid."""
    count = max(1, int((high - low + space + 1e-6) // (size + space)))
    span = count * size + (count - 1) * space
    start = low + snap_down((high - low - span) / 2)
    return [snap(start + index * (size + space)) for index in range(count)]


def cut_array(cell, name, x1, y1, x2, y2, size, space):
    """Fill a region with square cuts and return the bounding box of the cuts in um."""
    xs = cut_positions(x1, x2, size, space)
    ys = cut_positions(y1, y2, size, space)
    for x in xs:
        for y in ys:
            rect(cell, name, x, y, x + size, y + size)
    return (xs[0], ys[0], xs[-1] + size, ys[-1] + size)


_drawn = {}


def cached(layout, name):
    """The cell and terminals already drawn under this name in this layout, or None."""
    entry = _drawn.get((id(layout), name))
    return entry[1:] if entry else None


def remember(layout, cell, terminals):
    # The layout is kept in the entry, so that its id is never reused by another.
    _drawn[(id(layout), cell.name)] = (layout, cell, terminals)
    return cell, terminals


def tag(value):
    return ("%g" % value).replace(".", "p")


# via stacks

def via_stack(layout, bottom, top, width, height, name=None):
    """Stack from `bottom` to `top` metal (li, met1 .. met4) over a width x height um rectangle.

    Every metal in the stack covers the whole rectangle, with its lower left
    corner at (0, 0). The smallest useful size is 0.5 x 0.5 um when via3 is
    in the stack and 0.4 x 0.4 um otherwise. Terminals: one per metal of
    the stack, under its own name.
    """
    first, last = METALS.index(bottom), METALS.index(top)
    terminals = {METALS[index]: (METALS[index], box(0, 0, width, height)) for index in range(first, last + 1)}
    name = name or "via_%s_%s_%dx%d" % (bottom, top, round(width * 1000), round(height * 1000))
    if layout.has_cell(name):
        return layout.cell(name), terminals
    cell = layout.create_cell(name)
    for index in range(first, last + 1):
        rect(cell, METALS[index], 0, 0, width, height)
    for index in range(first, last):
        cut = CUTS[index]
        size, space = CUT_SIZE[cut]
        margin = max(CUT_BELOW[cut], CUT_ABOVE[cut])
        cut_array(cell, cut, margin, margin, width - margin, height - margin, size, space)
    return cell, terminals


def stack_at(parent, bottom, top, x1, y1, x2, y2):
    """Draw a via stack over the um rectangle (x1, y1, x2, y2) of parent; returns the top metal box."""
    cell, terminals = via_stack(parent.layout(), bottom, top, snap(x2 - x1), snap(y2 - y1))
    place(parent, cell, x1, y1)
    return terminals[top][1].moved(int(round(x1 * 1000)), int(round(y1 * 1000)))


# MOS

def finger_row(layout, kind, finger_width, length, gates, name):
    """Diffusion with one poly finger per entry of `gates`, no straps.

    gates[i] is "top", "bottom" or "both": the side(s) on which finger i is
    contacted. Neighbouring fingers contacted on the same side share one
    poly bar, licon and li bar. Column c (0 .. len(gates)) is the source or
    drain between fingers c-1 and c; its met1 strip covers the diffusion
    height. Returns the cell and a geometry dict (all um):
    columns: list of met1 strip boxes, bars: list of (side, first, last,
    li box) for every gate bar, diff: the diffusion box.
    """
    cell = layout.create_cell(name)
    fingers = len(gates)
    pitch = SD_WIDTH + length
    diff_right = fingers * pitch + SD_WIDTH
    implant = "nsdm" if kind == "n" else "psdm"

    rect(cell, "diff", 0, 0, diff_right, finger_width)
    rect(cell, implant, -0.125, -0.125, diff_right + 0.125, finger_width + 0.125)

    # source and drain columns
    columns = []
    licon_margin = (SD_WIDTH - LICON[0]) / 2
    for column in range(fingers + 1):
        x0 = column * pitch
        lx = snap(x0 + licon_margin)
        ys = cut_positions(0.04, finger_width - 0.04, *LICON)
        for y in ys:
            rect(cell, "licon", lx, y, lx + 0.17, y + 0.17)
        li_bottom, li_top = ys[0] - 0.08, ys[-1] + 0.17 + 0.08
        if li_top - li_bottom < 0.34:
            li_bottom, li_top = li_bottom - 0.005, li_top + 0.005
        rect(cell, "li", lx, li_bottom, lx + 0.17, li_top)
        ms = cut_positions(li_bottom, li_top, *MCON)
        for y in ms:
            rect(cell, "mcon", lx, y, lx + 0.17, y + 0.17)
        strip = (x0 + 0.01, min(0.0, ms[0] - 0.06), x0 + SD_WIDTH - 0.01, max(finger_width, ms[-1] + 0.23))
        rect(cell, "met1", *strip)
        columns.append(strip)

    # gate fingers, extended to the bars
    reach_top = any(side in ("top", "both") for side in gates)
    reach_bottom = any(side in ("bottom", "both") for side in gates)
    for finger, side in enumerate(gates):
        x0 = finger * pitch + SD_WIDTH
        y_low = -GATE_BAR if side in ("bottom", "both") else -0.13
        y_high = finger_width + GATE_BAR if side in ("top", "both") else finger_width + 0.13
        rect(cell, "poly", x0, y_low, x0 + length, y_high)

    # gate bars
    bars = []
    for side in ("top", "bottom"):
        if side == "top" and not reach_top or side == "bottom" and not reach_bottom:
            continue
        run = []
        for finger in range(fingers + 1):
            on_side = finger < fingers and gates[finger] in (side, "both")
            if on_side:
                run.append(finger)
                continue
            if not run:
                continue
            first, last = run[0], run[-1]
            run = []
            x1 = first * pitch + SD_WIDTH
            x2 = last * pitch + SD_WIDTH + length
            if x2 - x1 < 0.27:
                grow = snap((0.27 - (x2 - x1)) / 2 + 0.0025)
                x1, x2 = x1 - grow, x2 + grow
            if side == "top":
                y1 = finger_width + GATE_BAR
            else:
                y1 = -GATE_BAR - 0.33
            rect(cell, "poly", x1, y1, x2, y1 + 0.33)
            xs = cut_positions(x1 + 0.05, x2 - 0.05, *LICON)
            for x in xs:
                rect(cell, "licon", x, y1 + 0.08, x + 0.17, y1 + 0.25)
            rect(cell, "npc", x1 - 0.05, y1 - 0.05, x2 + 0.05, y1 + 0.38)
            li = (xs[0] - 0.08, y1 + 0.08, xs[-1] + 0.25, y1 + 0.25)
            rect(cell, "li", *li)
            bars.append((side, first, last, li))
    return cell, {"columns": columns, "bars": bars, "diff": (0, 0, diff_right, finger_width),
                  "pitch": pitch}


def mos(layout, kind, w, l, nf=1, gate="top", name=None, strap=0.4):
    """nfet_01v8 (kind "n") or pfet_01v8 (kind "p") of total width w um, length l um, nf fingers.

    Columns alternate source (even, from the left) and drain (odd). The gate
    is contacted on a poly bar at the top ("top") or at both ends ("both"),
    and brought on li to a 0.4 um met1 pad left of the diffusion. Sources join a
    met1 strap under the device, drains a met1 strap above it; both straps
    are `strap` um tall. The body is not drawn: place a tap() near it, and
    for a pfet draw an n-well over it with nwell(). The diffusion's lower
    left corner is at (0, 0).

    Terminals (met1): d, s, g (top pad), g_bottom (with gate="both").
    """
    finger_width = snap(w / nf)
    gates = [gate] * nf
    name = name or "%sfet_w%s_l%s_nf%d_%s_%s" % (kind, tag(w), tag(l), nf, gate, tag(strap))
    if cached(layout, name):
        return cached(layout, name)
    cell, geometry = finger_row(layout, kind, finger_width, l, gates, name)
    columns = geometry["columns"]
    terminals = {}

    # gate pads, left of the diffusion
    for side, first, last, li in geometry["bars"]:
        if first != 0:
            continue
        y1 = li[1]
        rect(cell, "li", -0.585, y1, li[2], y1 + 0.17)
        rect(cell, "mcon", -0.505, y1, -0.335, y1 + 0.17)
        pad = rect(cell, "met1", -0.62, y1 - 0.115, -0.22, y1 + 0.285)
        terminals["g" if side == "top" else "g_bottom"] = ("met1", pad)

    # straps
    top = finger_width + STRAP_TOP
    bottom = -(GATE_BAR + 0.33 + 0.03 + STRAP_GAP) if gate == "both" else -STRAP_GAP
    sources = columns[0::2]
    drains = columns[1::2]
    for strip in sources:
        rect(cell, "met1", strip[0], bottom - strap, strip[2], strip[3])
    for strip in drains:
        rect(cell, "met1", strip[0], strip[1], strip[2], top + strap)
    terminals["s"] = ("met1", rect(cell, "met1", sources[0][0], bottom - strap, sources[-1][2], bottom))
    terminals["d"] = ("met1", rect(cell, "met1", drains[0][0], top, drains[-1][2], top + strap))
    return remember(layout, cell, terminals)


def nfet(layout, w, l, nf=1, **options):
    """sky130_fd_pr__nfet_01v8, see mos()."""
    return mos(layout, "n", w, l, nf, **options)


def pfet(layout, w, l, nf=1, **options):
    """sky130_fd_pr__pfet_01v8, see mos(); needs an n-well and an n tap."""
    return mos(layout, "p", w, l, nf, **options)


# taps and wells

def tap(layout, kind, length, name=None, vertical=False):
    """Body tap strip, `length` um long and 0.41 um wide, with li and met1.

    kind "p" is a ptap (substrate, p+), kind "n" an ntap (n+) with its own
    n-well margin of 0.18 um, which merges with the nwell() drawn over the
    pfets it serves. Horizontal unless vertical; lower left corner at (0, 0).
    Terminal b (met1).
    """
    name = name or "%stap_%d%s" % (kind, round(length * 1000), "_v" if vertical else "")
    if cached(layout, name):
        return cached(layout, name)
    cell = layout.create_cell(name)

    def draw(name, a1, b1, a2, b2):
        if vertical:
            return rect(cell, name, b1, a1, b2, a2)
        return rect(cell, name, a1, b1, a2, b2)

    draw("tap", 0, 0, length, 0.41)
    draw("psdm" if kind == "p" else "nsdm", -0.125, -0.125, length + 0.125, 0.535)
    if kind == "n":
        draw("nwell", -0.18, -0.18, length + 0.18, 0.59)
    xs = cut_positions(0.12, length - 0.12, *LICON)
    for x in xs:
        draw("licon", x, 0.12, x + 0.17, 0.29)
    draw("li", xs[0] - 0.08, 0.12, xs[-1] + 0.25, 0.29)
    ms = cut_positions(xs[0] - 0.08, xs[-1] + 0.25, *MCON)
    for x in ms:
        draw("mcon", x, 0.12, x + 0.17, 0.29)
    return remember(layout, cell, {"b": ("met1", draw("met1", ms[0] - 0.06, 0.09, ms[-1] + 0.23, 0.32))})


def nwell(cell, x1, y1, x2, y2):
    """n-well over a um rectangle. Its net is the ntap placed inside it."""
    return rect(cell, "nwell", x1, y1, x2, y2)


# resistors

RES_WIDTH = 1.41
RES_HEAD = 2.16     # poly beyond the resistor body at each end, holding the contact slots
RES_GAP = 0.70      # between neighbouring segments


def res_high_po(layout, l, segments=1, name=None):
    """sky130_fd_pr__res_high_po, w = 1.41 um, body length l um in total.

    With segments > 1 the body is split into equal vertical segments, side
    by side at a pitch of 2.11 um and joined in series by met1 at
    alternate ends; LVS merges them into one device of the same l. The body
    of each segment is its poly_res marker, which Magic extracts as l. Ends
    are contacted by two 0.19 x 2.0 um licon slots, li and met1.
    Terminals (met1): a (lower end of the first segment), b (the far end of
    the last one).
    """
    name = name or "res_high_po_l%s_s%d" % (tag(l), segments)
    if cached(layout, name):
        return cached(layout, name)
    cell = layout.create_cell(name)
    piece = snap(l / segments)
    lengths = [piece] * (segments - 1) + [snap(l - piece * (segments - 1))]
    longest = max(lengths)
    pitch = RES_WIDTH + RES_GAP
    right = (segments - 1) * pitch + RES_WIDTH

    # implants and markers over all segments
    rect(cell, "rpm", -0.2, -RES_HEAD - 0.2, right + 0.2, longest + RES_HEAD + 0.2)
    rect(cell, "psdm", -0.11, -RES_HEAD - 0.11, right + 0.11, longest + RES_HEAD + 0.11)
    rect(cell, "npc", -0.095, -RES_HEAD - 0.095, right + 0.095, longest + RES_HEAD + 0.095)

    ends = []
    for index, body in enumerate(lengths):
        x0 = index * pitch
        rect(cell, "poly", x0, -RES_HEAD, x0 + RES_WIDTH, body + RES_HEAD)
        rect(cell, "poly_res", x0, 0, x0 + RES_WIDTH, body)
        pads = []
        for y0 in (-RES_HEAD + 0.08, body + 0.08):
            for x in (x0 + 0.255, x0 + RES_WIDTH - 0.255 - 0.19):
                rect(cell, "licon", x, y0, x + 0.19, y0 + 2.0)
            rect(cell, "li", x0 + 0.175, y0, x0 + RES_WIDTH - 0.175, y0 + 2.0)
            cut_array(cell, "mcon", x0 + 0.175, y0, x0 + RES_WIDTH - 0.175, y0 + 2.0, *MCON)
            pads.append(rect(cell, "met1", x0 + 0.145, y0 - 0.03, x0 + RES_WIDTH - 0.145, y0 + 2.03))
        ends.append(pads)

    # series links at alternate ends
    for index in range(segments - 1):
        end = 1 if index % 2 == 0 else 0
        left, right_pad = ends[index][end], ends[index + 1][end]
        y1 = max(left.bottom, right_pad.bottom) / 1000
        y2 = min(left.top, right_pad.top) / 1000
        rect(cell, "met1", left.right / 1000 - 0.1, y1, right_pad.left / 1000 + 0.1, y2)
    last_end = 1 if segments % 2 == 1 else 0
    return remember(layout, cell, {"a": ("met1", ends[0][0]), "b": ("met1", ends[-1][last_end])})


# capacitors

MIM_VIA_PITCH = 1.0


def mim(layout, w, l, name=None, tab=0.0):
    """sky130_fd_pr__cap_mim_m3_1 of w x l um (capm), top plate first.

    The capm lies at (0, 0) .. (w, l). The met3 bottom plate surrounds it by
    0.14 um, or by `tab` um on the right side when tab is larger, which
    leaves room to land on it. The top plate is reached through via3 at a
    pitch of 1 um into a met4 sheet that covers the capm. Any other met3 must
    stay 1.34 um from the capm, and via2 or via3 off the capm 0.14 um.
    Terminals: top (met4, the capm footprint), bot (met3, the whole plate).
    """
    name = name or "mim_%sx%s_tab%s" % (tag(w), tag(l), tag(tab))
    if cached(layout, name):
        return cached(layout, name)
    cell = layout.create_cell(name)
    rect(cell, "capm", 0, 0, w, l)
    plate = rect(cell, "met3", -0.14, -0.14, w + max(0.14, tab), l + 0.14)
    top = rect(cell, "met4", 0, 0, w, l)
    xs = cut_positions(0.14, w - 0.14, VIA3[0], MIM_VIA_PITCH - VIA3[0])
    ys = cut_positions(0.14, l - 0.14, VIA3[0], MIM_VIA_PITCH - VIA3[0])
    for x in xs:
        for y in ys:
            rect(cell, "via3", x, y, x + 0.2, y + 0.2)
    return remember(layout, cell, {"top": ("met4", top), "bot": ("met3", plate)})


# wiring

def centre(dbox):
    return (dbox.center().x / 1000, dbox.center().y / 1000)


def wire(cell, name, points, width):
    """Manhattan wire through um points, drawn as overlapping rectangles `width` um wide."""
    half = width / 2
    drawn = []
    for (x1, y1), (x2, y2) in zip(points, points[1:]):
        drawn.append(rect(cell, name, min(x1, x2) - half, min(y1, y2) - half,
                          max(x1, x2) + half, max(y1, y2) + half))
    return drawn


def contact(cell, bottom, top, x, y, size=0.5):
    """Square via stack centred on (x, y) um; returns the top metal box."""
    half = snap(size / 2)
    return stack_at(cell, bottom, top, snap(x) - half, snap(y) - half, snap(x) + half, snap(y) + half)


def track_order(pins, order=None):
    """Nets in `order` first, then the others of pins in their first use."""
    nets = list(order or [])
    for net, *_ in pins:
        if net not in nets:
            nets.append(net)
    return nets


def channel(cell, pins, bottom, pitch=0.62, width=0.32, order=None, reach=None):
    """Route nets through a channel of horizontal met1 tracks above y = `bottom` um.

    pins is a list of (net, x, y): a met1 point below the channel, at least
    width x width um of met1 around it, from which a met2 branch rises at x
    to its net's track. Branches must not share an x. Tracks follow `order`
    (default: first use) from the bottom up, `pitch` um apart. reach maps a
    net to the x range its track must also cover (ports, capacitors).
    Returns net -> track box in um (x1, y1, x2, y2).
    """
    nets = track_order(pins, order)
    half = width / 2
    tracks = {}
    for index, net in enumerate(nets):
        y = snap(bottom + half + index * pitch)
        xs = [x for name, x, _ in pins if name == net]
        xs += list((reach or {}).get(net, ()))
        if not xs:
            continue
        tracks[net] = (min(xs) - half, y - half, max(xs) + half, y + half)
        rect(cell, "met1", *tracks[net])
    for net, x, y in pins:
        track_y = (tracks[net][1] + tracks[net][3]) / 2
        rect(cell, "met2", x - half, min(y, track_y) - half, x + half, max(y, track_y) + half)
        for point in (y, track_y):
            stack_at(cell, "met1", "met2", x - half, point - half, x + half, point + half)
    return tracks


def stack_between(cell, first, second, x, y, size):
    """Via stack between two metals, either order, as a size x size um square centred on (x, y)."""
    low, high = sorted((first, second), key=METALS.index)
    if low == high:
        return
    half = snap(size / 2)
    stack_at(cell, low, high, snap(x) - half, snap(y) - half, snap(x) + half, snap(y) + half)


def allocate(pins, pitch, step=0.05):
    """Pick a branch x for every pin; see route(). Pins of one net may share an x."""
    taken = []
    chosen = [None] * len(pins)
    for index, (net, x, _, _) in enumerate(pins):
        if not isinstance(x, tuple):
            chosen[index] = snap(x)
            taken.append((snap(x), net))
    for net, x, _, _ in pins:
        if not isinstance(x, tuple):
            for other, other_net in taken:
                if other_net != net and abs(other - snap(x)) < pitch - 1e-6:
                    raise ValueError("branches of %s and %s collide at x = %.3f" % (net, other_net, x))
    # earliest right end first, each at the leftmost free x
    flexible = [index for index, pin in enumerate(pins) if isinstance(pin[1], tuple)]
    flexible.sort(key=lambda index: pins[index][1][1])
    for index in flexible:
        net, (low, high), _, _ = pins[index]
        shared = [x for x, other in taken if other == net and low <= x <= high]
        if shared:
            chosen[index] = shared[0]
            continue
        candidates = [snap(low + step * k) for k in range(int((high - low) / step + 1e-6) + 1)]
        for x in candidates:
            if all(abs(x - other) >= pitch - 1e-6 for other, other_net in taken if other_net != net):
                chosen[index] = x
                taken.append((x, net))
                break
        else:
            raise ValueError("no room for a branch of %s in %.3f .. %.3f" % (net, low, high))
    return chosen


def route(cell, pins, bottom, order=None, reach=None, tracks="met2", branches="met3", size=0.4, pitch=0.8):
    """Channel of horizontal `tracks` wires above y = `bottom` um, fed by vertical `branches`.

    pins is a list of (net, x, y, layer): layer is the metal of the pin at
    height y, and x is either a fixed um position or an (x1, x2) range in
    which a branch x is chosen, at least `pitch` um from every branch of
    another net. A branch runs from its pin up or down to its net's track,
    with via stacks of size um at both ends. Tracks follow `order` and then
    first use, from the bottom up. reach maps a net to extra x positions its
    track must cover. Returns net -> track box in um (x1, y1, x2, y2).
    """
    xs = allocate(pins, pitch)
    nets = track_order(pins, order)
    half = size / 2
    result = {}
    for index, net in enumerate(nets):
        y = snap(bottom + half + index * pitch)
        span = [x for (name, *_), x in zip(pins, xs) if name == net] + list((reach or {}).get(net, ()))
        if not span:
            continue
        result[net] = (min(span) - half, y - half, max(span) + half, y + half)
        rect(cell, tracks, *result[net])
    for (net, _, y, pin_layer), x in zip(pins, xs):
        track_y = (result[net][1] + result[net][3]) / 2
        rect(cell, branches, x - half, min(y, track_y) - half, x + half, max(y, track_y) + half)
        stack_between(cell, pin_layer, branches, x, y, size)
        stack_between(cell, tracks, branches, x, track_y, size)
    return result
