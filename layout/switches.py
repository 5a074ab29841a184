"""Bootstrapped NMOS switch (switch_boot_gate, switch_boot) and the plain NMOS switch."""

try:
    from . import devices as dv
except ImportError:
    import devices as dv

PAD_LEFT = 0.62     # gate pad reach left of a device's diffusion
DEVICE_GAP = 0.30
WELL_GAP = 0.60     # extra room between the nfet row and the pfet well


def pin(cell, net, x, y):
    """met1 to met2 stack of 0.4 um centred on (x, y), labelled as a port."""
    top = dv.contact(cell, "met1", "met2", x, y, size=0.4)
    dv.label(cell, "met2", net, top)
    return ("met2", top)


def row(cell, layout, devices, x):
    """Place MOS devices left to right from x, diffusions on y = 0.

    devices: (kind, w, l, nf, d, g, s). Returns the channel pins, the x after
    the last diffusion and the placed source boxes by device index.
    """
    pins, sources = [], {}
    for index, (kind, w, l, nf, drain, gate, source) in enumerate(devices):
        device, terminals = dv.mos(layout, kind, w, l, nf)
        origin = x + PAD_LEFT
        dv.place(cell, device, origin, 0)
        placed = {name: dv.moved(terminal, origin, 0)[1] for name, terminal in terminals.items()}
        for net, name in ((drain, "d"), (gate, "g"), (source, "s")):
            if net is None:
                continue
            cx, cy = dv.centre(placed[name])
            if name == "s":
                cx = dv.um(placed["s"])[0] + 0.16
            pins.append((net, cx, cy))
        sources[index] = placed["s"]
        x = origin + device.bbox().right / 1000 + DEVICE_GAP
    return pins, x, sources


def tie_down(cell, source, tap_box):
    """Source strap straight down to a tap's met1 on a 0.32 um met1 wire."""
    x1, y1, _, _ = dv.um(source)
    tap = dv.um(tap_box)
    dv.rect(cell, "met1", x1, tap[1], x1 + 0.32, y1 + 0.1)


def draw_switch_boot_gate(layout):
    """switch_boot_gate: the bootstrap of one switch, with its 0.3 pF MIM (12 x 12 um).

    The nfets sit in one row over a ptap (vss), the three pfets to their
    right in one n-well on `top`, and all nets meet in a met1 channel above
    them. The MIM lies to the right with its bottom plate tab facing the
    channel. Ports a, gate, ph, phb, vdd and vss are met2 pads on the left edge.
    Returns (cell, terminals); terminals name -> ("met2", Box in dbu).
    """
    if dv.cached(layout, "switch_boot_gate"):
        return dv.cached(layout, "switch_boot_gate")
    cell = layout.create_cell("switch_boot_gate")

    # nfets, sources on the left
    nfets = [
        ("n", 2, 0.18, 1, "stack", "phb", None),    # xoff
        ("n", 2, 0.18, 1, "gate", "vdd", "stack"),  # xprotect
        ("n", 0.42, 0.5, 1, "bot", "phb", None),    # xbottom
        ("n", 1, 0.18, 1, "bot", "gate", "a"),      # xinput
        ("n", 1, 0.18, 1, "pass", "ph", "bot"),     # xstart
        ("n", 0.42, 0.18, 1, "pass", "gate", "bot"),  # xtrack
    ]
    n_pins, x, n_sources = row(cell, layout, nfets, 0.0)
    n_right = x - DEVICE_GAP

    # pfets in the well on top
    pfets = [
        ("p", 1, 0.5, 1, "top", "gate", "vdd"),     # xcharge
        ("p", 1, 0.15, 1, "gate", "pass", "top"),  # xtop, also tied to the ntap
        ("p", 0.42, 0.15, 1, "pass", "gate", None),  # xkeep
    ]
    p_left = x + WELL_GAP
    p_pins, x, p_sources = row(cell, layout, pfets, p_left)
    p_right = x - DEVICE_GAP

    # body taps
    tap_y = -0.7 - 0.5 - 0.41
    ptap, ptap_terms = dv.tap(layout, "p", dv.snap(n_right + 0.3))
    dv.place(cell, ptap, 0, tap_y)
    ptap_box = dv.moved(ptap_terms["b"], 0, tap_y)[1]
    for index in (0, 2):
        tie_down(cell, n_sources[index], ptap_box)
    ntap, ntap_terms = dv.tap(layout, "n", dv.snap(p_right - p_left - 0.3))
    dv.place(cell, ntap, p_left + 0.3, tap_y)
    ntap_box = dv.moved(ntap_terms["b"], p_left + 0.3, tap_y)[1]
    for index in (1, 2):
        tie_down(cell, p_sources[index], ntap_box)
    dv.nwell(cell, p_left, tap_y - 0.48, p_right + 0.3, max(w / nf for _, w, _, nf, *_ in pfets) + 0.5)

    # capacitor, tab to the left
    bottom = max(w / nf for _, w, _, nf, *_ in nfets + pfets) + dv.STRAP_TOP + 0.4 + 0.3
    order = ["gate", "a", "ph", "phb", "vdd", "stack", "bot", "pass", "top"]
    channel_top = bottom + len(order) * 0.62
    cap_x = dv.snap(p_right + 3.0 + 1.2)
    cap_y = dv.snap(channel_top - 12.0 + 0.5)
    tab = 1.2
    cap, cap_terms = dv.mim(layout, 12, 12, tab=tab)
    transform = dv.place(cell, cap, cap_x + 12, cap_y + 12, rotate=180)
    top_plate = dv.um(dv.transformed(cap_terms["top"], transform)[1])

    # channel
    left = -0.4
    bot_x = dv.snap(cap_x - tab + 0.5)
    top_x = dv.snap(cap_x - tab - 0.4 - 0.25)
    reach = {net: (left,) for net in ("a", "gate", "ph", "phb", "vdd")}
    reach["bot"] = (bot_x,)
    reach["top"] = (top_x,)
    tracks = dv.channel(cell, n_pins + p_pins, bottom, order=order, reach=reach)

    # capacitor plates
    y = (tracks["bot"][1] + tracks["bot"][3]) / 2
    dv.stack_at(cell, "met1", "met3", bot_x - 0.25, y - 0.25, bot_x + 0.25, y + 0.25)
    y = (tracks["top"][1] + tracks["top"][3]) / 2
    dv.stack_at(cell, "met1", "met4", top_x - 0.25, y - 0.25, top_x + 0.25, y + 0.25)
    dv.rect(cell, "met4", top_x - 0.25, y - 0.25, top_plate[0] + 1.0, y + 0.25)

    # ports
    terminals = {}
    for net in ("a", "gate", "ph", "phb", "vdd"):
        track = tracks[net]
        terminals[net] = pin(cell, net, left, (track[1] + track[3]) / 2)
    box = dv.um(ptap_box)
    terminals["vss"] = pin(cell, "vss", left, (box[1] + box[3]) / 2)
    dv.rect(cell, "met1", left - 0.2, box[1], box[0] + 0.1, box[3])
    return dv.remember(layout, cell, terminals)


def draw_switch_boot(layout):
    """switch_boot: switch_boot_gate and its main nfet (w = 5, l = 0.18, two fingers of 2.5 um).

    The main device sits left of the bootstrap, drain on a, gate on gate,
    source on b. Ports a, b, ph, phb, vdd and vss are met2 pads on the left
    edge. Returns (cell, terminals); terminals name -> ("met2", Box in dbu).
    """
    if dv.cached(layout, "switch_boot"):
        return dv.cached(layout, "switch_boot")
    boot, boot_terms = draw_switch_boot_gate(layout)
    cell = layout.create_cell("switch_boot")
    main, main_terms = dv.mos(layout, "n", 5, 0.18, 2)

    # main device with its own ptap, left of the bootstrap
    main_x = PAD_LEFT + 0.6
    dv.place(cell, main, main_x, 0)
    placed = {name: dv.um(dv.moved(terminal, main_x, 0)[1]) for name, terminal in main_terms.items()}
    device_right = main_x + main.bbox().right / 1000
    tap_y = -0.7 - 0.5 - 0.41
    ptap, ptap_terms = dv.tap(layout, "p", dv.snap(device_right - 0.3))
    dv.place(cell, ptap, 0.3, tap_y)
    ptap_box = dv.um(dv.moved(ptap_terms["b"], 0.3, tap_y)[1])

    boot_x = dv.snap(device_right + 2.0)
    dv.place(cell, boot, boot_x, 0)
    ports = {name: dv.um(dv.moved(terminal, boot_x, 0)[1]) for name, terminal in boot_terms.items()}

    # gate: over the drain on met2, then up right of the device
    middle = lambda box: ((box[0] + box[2]) / 2, (box[1] + box[3]) / 2)
    pad_x, pad_y = middle(placed["g"])
    dv.contact(cell, "met1", "met2", pad_x, pad_y, size=0.4)
    gate_x, gate_y = middle(ports["gate"])
    turn_x = dv.snap(device_right + 0.8)
    dv.wire(cell, "met2", [(pad_x, pad_y), (turn_x, pad_y), (turn_x, gate_y), (gate_x, gate_y)], 0.3)

    # a: drain up to the a track, which runs above the gate track
    drain_x, drain_y = middle(placed["d"])
    dv.contact(cell, "met1", "met2", drain_x, drain_y, size=0.4)
    a_x, a_y = middle(ports["a"])
    dv.wire(cell, "met2", [(drain_x, drain_y), (drain_x, a_y)], 0.3)
    dv.rect(cell, "met2", 0, a_y - 0.15, a_x, a_y + 0.15)

    # control and supply lines on to the left edge
    for net in ("ph", "phb", "vdd"):
        x, y = middle(ports[net])
        dv.rect(cell, "met2", 0, y - 0.15, x, y + 0.15)

    # substrate joins the bootstrap's vss
    vss = ports["vss"]
    dv.rect(cell, "met1", ptap_box[2] - 0.2, ptap_box[1], vss[0] + 0.2, ptap_box[3])
    dv.rect(cell, "met1", 0, ptap_box[1], ptap_box[0] + 0.2, ptap_box[3])

    # source strap on to the left edge
    source = placed["s"]
    dv.rect(cell, "met1", 0, source[1], source[0] + 0.1, source[3])

    # ports
    terminals = {"b": pin(cell, "b", 0.2, (source[1] + source[3]) / 2),
                 "vss": pin(cell, "vss", 0.2, (ptap_box[1] + ptap_box[3]) / 2)}
    for net in ("a", "ph", "phb", "vdd"):
        y = middle(ports[net])[1]
        dbox = dv.box(0, y - 0.15, 0.4, y + 0.15)
        dv.label(cell, "met2", net, dbox)
        terminals[net] = ("met2", dbox)
    return dv.remember(layout, cell, terminals)


def draw_nfet_switch(layout, w, l):
    """Plain NMOS switch of width w and length l um with its own ptap.

    Terminals: d, g, s (met2 pads, unlabelled) and b (met1, the ptap).
    """
    name = "nfet_switch_w%s_l%s" % (dv.tag(w), dv.tag(l))
    if dv.cached(layout, name):
        return dv.cached(layout, name)
    cell = layout.create_cell(name)
    device, device_terms = dv.mos(layout, "n", w, l, 2 if w >= 2 else 1)
    dv.place(cell, device, PAD_LEFT, 0)
    placed = {key: dv.um(dv.moved(terminal, PAD_LEFT, 0)[1]) for key, terminal in device_terms.items()}
    right = PAD_LEFT + device.bbox().right / 1000
    tap_y = -0.7 - 0.5 - 0.41
    ptap, ptap_terms = dv.tap(layout, "p", dv.snap(right))
    dv.place(cell, ptap, 0, tap_y)
    terminals = {"b": dv.moved(ptap_terms["b"], 0, tap_y)}
    for key in ("d", "g", "s"):
        x1, y1, x2, y2 = placed[key]
        terminals[key] = ("met2", dv.contact(cell, "met1", "met2", (x1 + x2) / 2, (y1 + y2) / 2, size=0.4))
    return dv.remember(layout, cell, terminals)
