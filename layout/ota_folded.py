"""Folded-cascode OTA (ota_folded) drawn as one cell."""

try:
    from . import devices as dv
except ImportError:
    import devices as dv

PAD_LEFT = 0.62
GAP = 0.30
TAP_DROP = 1.61     # diffusion bottom to the bottom of its tap strip
EXTEND = 0.80       # straps run on past the diffusion, so that three branches fit


def strap_pin(net, dbox, layer="met1"):
    """A pin over a strap: a range when it is wide enough, else its centre."""
    x1, y1, x2, y2 = dbox if isinstance(dbox, tuple) else dv.um(dbox)
    y = (y1 + y2) / 2
    if x2 - x1 >= 0.8:
        return (net, (dv.snap(x1 + 0.2), dv.snap(x2 - 0.2)), y, layer)
    return (net, dv.snap((x1 + x2) / 2), y, layer)


def baseline(cell, layout, x, y, devices, pins):
    """Place mos devices left to right on one baseline with their diffusions at y.

    devices: (kind, w, l, nf, drain, gate, source). Both straps run EXTEND um
    past the diffusion. Returns the x after the last device.
    """
    for kind, w, l, nf, drain, gate, source in devices:
        device, terminals = dv.mos(layout, kind, w, l, nf)
        origin = x + PAD_LEFT
        dv.place(cell, device, origin, y)
        placed = {name: dv.um(dv.moved(terminal, origin, y)[1]) for name, terminal in terminals.items()}
        right = origin + device.bbox().right / 1000 + EXTEND
        for name, net in (("s", source), ("d", drain)):
            x1, y1, _, y2 = placed[name]
            dv.rect(cell, "met1", x1, y1, right, y2)
            pins.append(strap_pin(net, (x1, y1, right, y2)))
        pins.append(strap_pin(gate, placed["g"]))
        x = right + GAP
    return x


def tap_strip(cell, layout, kind, x1, x2, y, net, pins):
    """Tap strip from x1 to x2 with its bottom at y, joined to net through the channel."""
    strip, terminals = dv.tap(layout, kind, dv.snap(x2 - x1))
    dv.place(cell, strip, x1, y)
    pins.append(strap_pin(net, dv.moved(terminals["b"], x1, y)[1]))


def input_pair(cell, layout, x, y, pins):
    """xinput_p and xinput_n interleaved in one diffusion and one n-well on tail.

    Units of two fingers share a drain and run ABBA ABBA ABBA ABBA, so both
    devices have their centroid in the middle. xinput_p (A, inp, fold_n) is
    contacted at the top, xinput_n (B, inn, fold_p) at the bottom; sources
    are tail throughout. Returns the right edge of the well and the top of
    the inp strap.
    """
    finger_width, length = 10.0, 0.5
    units = "ABBAABBAABBAABBA"
    gates = [("top" if unit == "A" else "bottom") for unit in units for _ in range(2)]
    row, geometry = dv.finger_row(layout, "p", finger_width, length, gates, "ota_input_pair")
    columns = geometry["columns"]
    origin = x + 0.6
    dv.place(cell, row, origin, y)

    # met2 straps across the fingers
    nets = {}
    for column in range(len(columns)):
        if column % 2 == 0:
            nets[column] = "tail"
        else:
            nets[column] = "fold_n" if units[column // 2] == "A" else "fold_p"
    levels = {"tail": 1.3, "fold_n": 5.0, "fold_p": 8.7}
    for net, level in levels.items():
        mine = [column for column, name in nets.items() if name == net]
        x1 = origin + columns[mine[0]][0]
        x2 = origin + columns[mine[-1]][2]
        strap = dv.rect(cell, "met2", x1, y + level - 0.3, x2, y + level + 0.3)
        pins.append(strap_pin(net, strap, "met2"))
        for column in mine:
            centre = origin + (columns[column][0] + columns[column][2]) / 2
            dv.stack_at(cell, "met1", "met2", centre - 0.16, y + level - 0.16, centre + 0.16, y + level + 0.16)

    # gate straps on met1, inp on top and inn below
    for side, net in (("top", "inp"), ("bottom", "inn")):
        bars = [bar for bar in geometry["bars"] if bar[0] == side]
        for _, _, _, li in bars:
            dv.cut_array(cell, "mcon", origin + li[0], y + li[1], origin + li[2], y + li[3], *dv.MCON)
        li_low, li_high = bars[0][3][1], bars[0][3][3]
        if side == "top":
            low, high = li_low - 0.06, li_low + 0.34
        else:
            low, high = li_high - 0.40, li_high + 0.11
        strap = dv.rect(cell, "met1", origin + bars[0][3][0] - 0.1, y + low, origin + bars[-1][3][2] + 0.1, y + high)
        pins.append(strap_pin(net, strap))

    # well and its tap on tail
    right = origin + geometry["diff"][2]
    tap_y = y - 1.81
    tap_strip(cell, layout, "n", origin, right, tap_y, "tail", pins)
    dv.nwell(cell, x, tap_y - 0.4, right + 0.6, y + finger_width + 1.0)
    return right + 0.6, y + finger_width + 0.67


def sinks(cell, layout, x, y, pins):
    """xsink_p and xsink_n as four rows, A B B A from the bottom, each with its ptap.

    Each row is 22 fingers of 3.75 um, short enough to keep the diffusion
    near its ptap, so each device is two rows (165 um) and both share their
    centroid. Returns the right edge.
    """
    rows = [("fold_p", "foot_p"), ("fold_n", "foot_n"), ("fold_n", "foot_n"), ("fold_p", "foot_p")]
    pitch = 7.0
    device, terminals = dv.mos(layout, "n", 82.5, 1, 22)
    origin = x + PAD_LEFT
    right = origin + device.bbox().right / 1000
    for index, (drain, source) in enumerate(rows):
        row_y = y + index * pitch
        dv.place(cell, device, origin, row_y)
        placed = {name: dv.moved(terminal, origin, row_y)[1] for name, terminal in terminals.items()}
        pins.append(strap_pin(drain, placed["d"]))
        pins.append(strap_pin(source, placed["s"]))
        pins.append(strap_pin("cmfb", placed["g"]))
        tap_strip(cell, layout, "p", origin, right, row_y - TAP_DROP, "vss", pins)
    return right


def resistor(cell, layout, x, y, l, segments, a, b, pins):
    """res_high_po from net a to net b, lower contacts at y; returns the right edge."""
    device, terminals = dv.res_high_po(layout, l, segments)
    dv.place(cell, device, x, y)
    pins.append(strap_pin(a, dv.moved(terminals["a"], x, y)[1]))
    pins.append(strap_pin(b, dv.moved(terminals["b"], x, y)[1]))
    return x + device.bbox().right / 1000


def clear_shift(layout, group, x, pins):
    """Smallest shift of a row of resistors that still lets every branch of the band find room."""
    for step in range(80):
        shift = step * 0.05
        left, trial = x + shift, list(pins)
        for l, segments, net in group:
            device, terminals = dv.res_high_po(layout, l, segments)
            trial.append(strap_pin(net, dv.moved(terminals["a"], left, 0)[1]))
            trial.append(strap_pin("vss", dv.moved(terminals["b"], left, 0)[1]))
            left += device.bbox().right / 1000 + 1.5
        try:
            dv.allocate(trial, 0.8)
        except ValueError:
            continue
        return dv.snap(shift)
    raise ValueError("no shift clears the resistor contacts")


MIM_TAB = 1.0
MIM_FOOT = 1.74     # plate edge to the top plate's via3 foot: 1.34 from capm, 0.4 from the tab


def mim_row(cell, layout, x, y, caps, facing, pins, gap=2.5):
    """Square MIMs left to right, capm bottoms at y, tabs toward the channel (facing "up" or "down").

    caps: (size, top net, bottom net). Returns the right edge and the
    highest (up) or lowest (down) y used by the feet.
    """
    for size, top_net, bottom_net in caps:
        device, _ = dv.mim(layout, size, size, tab=MIM_TAB)
        if facing == "up":
            dv.place(cell, device, x + size, y, rotate=90)
            edge, sign = y + size, 1
        else:
            dv.place(cell, device, x, y + size, rotate=270)
            edge, sign = y, -1
        sheet = sorted((edge - sign * 1.0, edge + sign * (MIM_FOOT + 0.2)))
        dv.rect(cell, "met4", x, sheet[0], x + size, sheet[1])
        span = (dv.snap(x + 0.5), dv.snap(x + size - 0.5))
        pins.append((bottom_net, span, edge + sign * MIM_TAB / 2, "met3"))
        pins.append((top_net, span, edge + sign * MIM_FOOT, "met4"))
        x += size + gap
    return x - gap, edge + sign * (MIM_FOOT + 0.2)


def draw_ota_folded(layout):
    """ota_folded; returns (cell, terminals), terminals port -> ("met2", Box in dbu).

    The nfets and resistors form the lower band and the pfets the middle
    band, each with a channel of met2 tracks above it that met3 branches
    feed. The MIMs sit above in two rows facing a third channel. Nets that
    cross channels climb met3 spines on the right. inp and inn leave on the
    left edge, every other port on the right edge.
    """
    if dv.cached(layout, "ota_folded"):
        return dv.cached(layout, "ota_folded")
    cell = layout.create_cell("ota_folded")
    lower, middle, upper = [], [], []

    # nfets and resistors
    x = sinks(cell, layout, 0.0, 0.0, lower) + 1.0
    start = x
    nfets = [
        ("n", 15, 1, 2, "outp", "bias_nc", "fold_p"),           # xncas_p
        ("n", 15, 1, 2, "outn", "bias_nc", "fold_n"),           # xncas_n
        ("n", 15, 1, 2, "cmref", "cmref", "foot_ref"),          # xreplica_sink, two fingers to stay near the ptap
        ("n", 7.5, 1, 1, "bias_nc", "bias_nc", "replica_nc"),   # xreplica_nc
        ("n", 0.5, 1.5, 1, "replica_nc", "bias_nc", "foot_nc"),  # xtriode_nc
        ("n", 10, 2, 4, "ibias", "ibias", "vss"),               # xdiode
        ("n", 2.5, 2, 1, "bias_p", "ibias", "vss"),             # xmirror_p
        ("n", 2.5, 2, 1, "bias_pc", "ibias", "vss"),            # xsink_pc
    ]
    x = baseline(cell, layout, x, 0.0, nfets, lower)
    tap_strip(cell, layout, "p", start, x, -TAP_DROP, "vss", lower)

    # resistors, ref and the degeneration pair over the small nfets
    tallest = max(w / nf for _, w, _, nf, *_ in nfets)
    above = dv.snap(tallest + dv.STRAP_TOP + 0.4 + 1.0 + dv.RES_HEAD + 0.2)
    group = [(172.5, 15, "foot_ref"), (14.58, 2, "foot_p"), (14.58, 2, "foot_n")]
    over = start + clear_shift(layout, group, start, lower)
    for l, segments, net in group:
        over = resistor(cell, layout, over, above, l, segments, net, "vss", lower) + 1.5
    lower_right = resistor(cell, layout, max(x + 1.5, over), 0.75, 172.5, 8, "foot_nc", "vss", lower)
    lower_top = max(3 * 7.0 + 3.75 + dv.STRAP_TOP + 0.4,
                    above + max(l / segments for l, segments, _ in group) + dv.RES_HEAD + 0.2)
    order_lower = ["vss", "foot_p", "foot_n", "fold_p", "fold_n", "cmfb", "outp", "outn", "bias_nc",
                   "replica_nc", "foot_nc", "cmref", "foot_ref", "ibias", "bias_p", "bias_pc"]
    lower_bottom = lower_top + 0.5
    lower_tracks_top = lower_bottom + len(order_lower) * 0.8

    # pfets, the input pair in its own well and the rest in the vdd well
    y = lower_tracks_top + 2.6
    x, middle_top = input_pair(cell, layout, 0.0, y, middle)
    well_left = x + 1.3
    pfets = [
        ("p", 90, 1, 18, "tail", "bias_p", "vdd"),              # xtail
        ("p", 10, 1, 2, "load_p", "bias_p", "vdd"),             # xload_p
        ("p", 10, 1, 2, "load_n", "bias_p", "vdd"),             # xload_n
        ("p", 10, 0.25, 2, "outp", "bias_pc", "load_p"),        # xpcas_p
        ("p", 10, 0.25, 2, "outn", "bias_pc", "load_n"),        # xpcas_n
        ("p", 5, 1, 1, "cmref", "bias_p", "vdd"),               # xsource_ref
        ("p", 5, 1, 1, "bias_nc", "bias_p", "vdd"),             # xsource_nc
        ("p", 5, 1, 1, "diode_p", "bias_p", "vdd"),             # xdiode_p
        ("p", 5, 0.25, 1, "bias_p", "bias_pc", "diode_p"),      # xdiode_pc
        ("p", 5, 0.25, 1, "bias_pc", "bias_pc", "replica_pc"),  # xreplica_pc
        ("p", 1, 1.6, 1, "replica_pc", "bias_pc", "vdd"),       # xtriode_pc
    ]
    x = baseline(cell, layout, well_left + 0.3, y, pfets, middle)
    tap_strip(cell, layout, "n", well_left + 0.5, x, y - TAP_DROP, "vdd", middle)
    tallest = max(w / nf for _, w, _, nf, *_ in pfets)
    dv.nwell(cell, well_left, y - TAP_DROP - 0.4, x + 0.3, y + tallest + 0.6)
    middle_right = x + 0.3
    order_middle = ["inp", "inn", "tail", "fold_n", "fold_p", "vdd", "bias_p", "load_p", "load_n",
                    "outp", "outn", "bias_pc", "cmref", "diode_p", "bias_nc", "replica_pc"]
    middle_bottom = middle_top + 0.4
    middle_tracks_top = middle_bottom + len(order_middle) * 0.8

    # MIMs, band capacitors below and decoupling above their channel
    y = middle_tracks_top + 2.0
    band_right, upper_bottom = mim_row(cell, layout, 0.0, y, [
        (49.85, "outp", "outn"),    # xband_p
        (49.85, "outn", "outp"),    # xband_n
    ], "up", upper)
    order_upper = ["outp", "outn", "vss", "ibias", "cmref", "bias_nc", "vdd", "bias_p", "bias_pc"]
    upper_bottom += 0.3
    upper_tracks_top = upper_bottom + len(order_upper) * 0.8
    decouple_right, _ = mim_row(cell, layout, 0.0, upper_tracks_top + 0.3 + MIM_FOOT + 0.2, [
        (15.66, "ibias", "vss"),     # xdecouple_n
        (22.21, "cmref", "vss"),     # xdecouple_ref
        (15.66, "bias_nc", "vss"),   # xdecouple_nc
        (15.66, "bias_p", "vdd"),    # xdecouple_p
        (15.66, "bias_pc", "vdd"),   # xdecouple_pc
    ], "down", upper)

    # spines and port edges
    channels = [(lower, lower_bottom, order_lower), (middle, middle_bottom, order_middle),
                (upper, upper_bottom, order_upper)]
    spine_x = dv.snap(max(lower_right, middle_right, band_right, decouple_right) + 2.0)
    spines = {}
    for net in ["fold_p", "fold_n", "outp", "outn", "bias_nc", "cmref", "bias_p", "bias_pc", "ibias", "vss", "vdd"]:
        spines[net] = spine_x
        spine_x += 0.8
    right_edge = spine_x + 0.6
    left_edge = -1.5
    right_ports = {"outp": 1, "outn": 1, "vdd": 1, "cmfb": 0, "cmref": 0, "ibias": 0, "vss": 0}
    left_ports = {"inp": 1, "inn": 1}

    tracks = []
    for index, (pins, bottom, order) in enumerate(channels):
        nets = {pin[0] for pin in pins}
        reach = {net: [spines[net]] for net in nets if net in spines}
        for net, channel in right_ports.items():
            if channel == index:
                reach.setdefault(net, []).append(right_edge)
        for net, channel in left_ports.items():
            if channel == index:
                reach.setdefault(net, []).append(left_edge)
        tracks.append(dv.route(cell, pins, bottom, order=order, reach=reach))

    for net, x in spines.items():
        levels = [(track[net][1] + track[net][3]) / 2 for track in tracks if net in track]
        dv.rect(cell, "met3", x - 0.2, min(levels) - 0.2, x + 0.2, max(levels) + 0.2)
        for level in levels:
            dv.stack_between(cell, "met2", "met3", x, level, 0.4)

    # ports
    terminals = {}
    for ports, side in ((right_ports, 1), (left_ports, -1)):
        for net, channel in ports.items():
            x1, y1, x2, y2 = tracks[channel][net]
            end = dv.box(x2 - 0.4, y1, x2, y2) if side == 1 else dv.box(x1, y1, x1 + 0.4, y2)
            dv.label(cell, "met2", net, end)
            terminals[net] = ("met2", end)
    return dv.remember(layout, cell, terminals)
