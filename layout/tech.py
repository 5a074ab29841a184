"""SKY130 drawing layers and the design rules that the layout scripts use."""

import klayout.db as db

LAYERS = {
    "nwell": (64, 20),
    "diff": (65, 20),
    "tap": (65, 44),
    "poly": (66, 20),
    "licon": (66, 44),
    "li": (67, 20),
    "mcon": (67, 44),
    "met1": (68, 20),
    "via1": (68, 44),
    "met2": (69, 20),
    "via2": (69, 44),
    "met3": (70, 20),
    "via3": (70, 44),
    "met4": (71, 20),
    "via4": (71, 44),
    "met5": (72, 20),
    "capm": (89, 44),
    "nsdm": (93, 44),
    "psdm": (94, 20),
    "npc": (95, 20),
    "hvi": (75, 20),
    "rpm": (86, 20),
    "urpm": (79, 20),
    "poly_res": (66, 13),
    "areaid_lvn": (81, 60),
    "boundary": (235, 4),
    # labels and pins
    "li_label": (67, 5),
    "met1_label": (68, 5),
    "met2_label": (69, 5),
    "met3_label": (70, 5),
    "met4_label": (71, 5),
    "met5_label": (72, 5),
    "li_pin": (67, 16),
    "met1_pin": (68, 16),
    "met2_pin": (69, 16),
    "met3_pin": (70, 16),
    "met4_pin": (71, 16),
    "met5_pin": (72, 16),
}

DBU = 0.001


def new_layout():
    layout = db.Layout()
    layout.dbu = DBU
    return layout


def layer(layout, name):
    number, datatype = LAYERS[name]
    return layout.layer(number, datatype)


def box(x1, y1, x2, y2):
    """A box in um, snapped to the 5 nm grid."""
    snap = lambda value: int(round(value / 0.005)) * 5
    return db.Box(snap(x1), snap(y1), snap(x2), snap(y2))
