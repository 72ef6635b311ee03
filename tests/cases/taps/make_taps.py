import random

import klayout.db as db

ACTIV = (1, 0)
GATPOLY = (5, 0)
CONT = (6, 0)
PSD = (14, 0)
NWELL = (31, 0)
NBULAY = (32, 0)

# metal and the via below it, Metal1 to TopMetal2
METALS = [(8, None), (10, 19), (30, 29), (50, 49), (67, 66), (126, 125), (134, 133)]
TEXT = 25

BOX_WIDTH = 8.0
BOX_HEIGHT = 6.0
RING = 0.85
TAP = 0.46
RING_TAP = 0.34
CONTACT = 0.16
VIA = 0.19
PAD = 0.5

# clean block: a P+ tap on PW in the P-well, an N+ tap on NW in the left arm
PW_TAP = (4.0, 3.0)
NW_TAP = (RING / 2, 3.0)
VSS_TAP = (2.5, 2.0)
VDD_TAP = (6.0, 4.5)


def new_layout():
    layout = db.Layout()
    layout.dbu = 0.001
    return layout


def insert(cell, spec, shape):
    cell.shapes(cell.layout().layer(*spec)).insert(shape)


def square(x, y, size):
    return db.DBox(x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def write(layout, path):
    layout.write(str(path))
    return path


def draw_box(cell, x=0.0, y=0.0, width=BOX_WIDTH, height=BOX_HEIGHT):
    insert(cell, NBULAY, db.DBox(x, y, x + width, y + height))
    right, top = x + width, y + height
    for arm in (db.DBox(x, y, right, y + RING), db.DBox(right - RING, y, right, top),
                db.DBox(x, top - RING, right, top), db.DBox(x, y, x + RING, top)):
        insert(cell, NWELL, arm)


def draw_stack(cell, x, y, labels=(), level=1, missing_via=None):
    for number, (metal, via) in enumerate(METALS[:level], start=1):
        insert(cell, (metal, 0), square(x, y, PAD))
        if via is not None and number != missing_via:
            insert(cell, (via, 0), square(x, y, VIA))
    for label in labels:
        insert(cell, (METALS[level - 1][0], TEXT), db.DText(label, db.DTrans(x, y)))


def draw_tap(cell, x, y, kind="p", size=TAP, contact=True):
    insert(cell, ACTIV, square(x, y, size))
    if kind == "p":
        insert(cell, PSD, square(x, y, size + 0.06))
    if contact:
        insert(cell, CONT, square(x, y, CONTACT))


def tap(cell, x, y, kind="p", labels=(), level=1, size=TAP, contact=True, missing_via=None):
    draw_tap(cell, x, y, kind, size, contact)
    draw_stack(cell, x, y, labels, level, missing_via)


def draw_clean(cell, x=0.0, y=0.0, pw_labels=("PW",)):
    draw_box(cell, x, y)
    tap(cell, x + PW_TAP[0], y + PW_TAP[1], "p", pw_labels, level=3)
    tap(cell, x + NW_TAP[0], y + NW_TAP[1], "n", ("NW",), level=4, size=RING_TAP)


def draw_vdd_tap(cell, labels=("VDD",)):
    # n+ tap in an n-well island of its own inside the P-well
    x, y = VDD_TAP
    insert(cell, NWELL, square(x, y, 1.2))
    tap(cell, x, y, "n", labels, level=2)


def clean(path, pw_labels=("PW",)):
    layout = new_layout()
    draw_clean(layout.create_cell("top"), pw_labels=pw_labels)
    return write(layout, path)


def edge_tap(path, side, overlap):
    # VSS p+ tap beside one side of the box, reaching over its edge by overlap
    layout = new_layout()
    cell = layout.create_cell("top")
    draw_clean(cell)
    reach = overlap - TAP / 2
    centre = {
        "left": (reach, 1.5),
        "right": (BOX_WIDTH - reach, 1.5),
        "bottom": (1.5, reach),
        "top": (1.5, BOX_HEIGHT - reach),
    }[side]
    tap(cell, *centre, "p", ("VSS",))
    return write(layout, path)


def rail_taps(path, rails, vss_labels=("VSS",), vdd_labels=("VDD",)):
    layout = new_layout()
    cell = layout.create_cell("top")
    draw_clean(cell)
    if "VSS" in rails:
        tap(cell, *VSS_TAP, "p", vss_labels)
    if "VDD" in rails:
        draw_vdd_tap(cell, vdd_labels)
    return write(layout, path)


def stacked_tap(path, level, missing_via=None):
    layout = new_layout()
    cell = layout.create_cell("top")
    draw_clean(cell)
    tap(cell, *VSS_TAP, "p", ("VSS",), level=level, missing_via=missing_via)
    return write(layout, path)


def stray_label(path):
    # VSS text on the Metal3 text layer over a tap that reaches only Metal1
    layout = new_layout()
    cell = layout.create_cell("top")
    draw_clean(cell)
    tap(cell, *VSS_TAP, "p")
    insert(cell, (METALS[2][0], TEXT), db.DText("VSS", db.DTrans(*VSS_TAP)))
    return write(layout, path)


def uncontacted_tap(path):
    layout = new_layout()
    cell = layout.create_cell("top")
    draw_clean(cell)
    tap(cell, *VSS_TAP, "p", ("VSS",), contact=False)
    return write(layout, path)


def gated_tap(path, overlap, kind="p"):
    # GatPoly to the right of the VSS tap, reaching over it by overlap
    layout = new_layout()
    cell = layout.create_cell("top")
    draw_clean(cell)
    x, y = VSS_TAP
    tap(cell, x, y, kind, ("VSS",))
    edge = x + TAP / 2 - overlap
    insert(cell, GATPOLY, db.DBox(edge, y - TAP / 2 - 0.18, edge + 0.13, y + TAP / 2 + 0.18))
    return write(layout, path)


def rail_mos(path, kind="n", butted=None):
    # nmos with its source on VSS, or pmos in an n-well island with its source
    # on VDD, optionally with a tap of the other type butted to the source
    layout = new_layout()
    cell = layout.create_cell("top")
    draw_clean(cell)
    left, bottom = 2.0, 1.5
    active = db.DBox(left, bottom, left + 1.5, bottom + 0.5)
    tap_box = db.DBox(left - 0.5, bottom, left, active.top)
    insert(cell, ACTIV, active)
    insert(cell, GATPOLY, db.DBox(active.center().x - 0.065, bottom - 0.18,
                                  active.center().x + 0.065, active.top + 0.18))
    if kind == "p":
        insert(cell, NWELL, db.DBox(tap_box.left - 0.3, bottom - 0.3, active.right + 0.3, active.top + 0.3))
        insert(cell, PSD, db.DBox(left, bottom - 0.03, active.right + 0.03, active.top + 0.03))
    source = (left + 0.3, active.center().y)
    insert(cell, CONT, square(*source, CONTACT))
    draw_stack(cell, *source, ("VSS",) if kind == "n" else ("VDD",))
    if butted is not None:
        insert(cell, ACTIV, tap_box)
        if kind == "n":
            insert(cell, PSD, db.DBox(tap_box.left - 0.03, bottom - 0.03, left, active.top + 0.03))
        if butted == "contacted":
            insert(cell, CONT, square(tap_box.center().x, tap_box.center().y, CONTACT))
    return write(layout, path)


def butted_taps(path):
    # n+ diffusion on VSS in the P-well with a bare p+ tap butted to it
    layout = new_layout()
    cell = layout.create_cell("top")
    draw_clean(cell)
    x, y = VSS_TAP
    tap(cell, x, y, "n", ("VSS",))
    bare = db.DBox(x - 3 * TAP / 2, y - TAP / 2, x - TAP / 2, y + TAP / 2)
    insert(cell, ACTIV, bare)
    insert(cell, PSD, bare)
    return write(layout, path)


def strapped_tap(path, datatype, slit=False):
    # tap pad strapped on Metal1 to a VSS pad, the strap drawn on the given datatype
    layout = new_layout()
    cell = layout.create_cell("top")
    draw_clean(cell)
    x, y = VSS_TAP
    tap(cell, x, y, "p")
    draw_stack(cell, x + 1.0, y, ("VSS",))
    metal = METALS[0][0]
    insert(cell, (metal, datatype), db.DBox(x, y - 0.1, x + 1.0, y + 0.1))
    if slit:
        insert(cell, (metal, 24), db.DBox(x + 0.45, y - 0.2, x + 0.55, y + 0.2))
    return write(layout, path)


def poly_jumper(path):
    # tap pad reaches a VSS pad only through a contacted GatPoly strip
    layout = new_layout()
    cell = layout.create_cell("top")
    draw_clean(cell)
    x, y = VSS_TAP
    tap(cell, x, y, "p")
    insert(cell, GATPOLY, db.DBox(x, y - 0.9, x + 1.0, y - 0.6))
    for end in (x, x + 1.0):
        insert(cell, CONT, square(end, y - 0.75, CONTACT))
    insert(cell, (METALS[0][0], 0), db.DBox(x - 0.1, y - 0.85, x + 0.1, y))
    draw_stack(cell, x + 1.0, y - 0.75, ("VSS",))
    return write(layout, path)


def placed(path, x, y):
    # tap and Metal1 in a subcell, its VSS text on Metal2 in the top cell
    layout = new_layout()
    top = layout.create_cell("top")
    child = layout.create_cell("iso")
    draw_clean(child)
    tap(child, *VSS_TAP, "p")
    insert(child, (METALS[1][1], 0), square(*VSS_TAP, VIA))
    top.insert(db.DCellInstArray(child.cell_index(), db.DTrans(x, y)))
    centre = (VSS_TAP[0] + x, VSS_TAP[1] + y)
    insert(top, (METALS[1][0], 0), square(*centre, PAD))
    insert(top, (METALS[1][0], TEXT), db.DText("VSS", db.DTrans(*centre)))
    return write(layout, path)


def two_boxes(path, faulty):
    layout = new_layout()
    cell = layout.create_cell("top")
    for index, offset in enumerate((0.0, 10.0)):
        draw_clean(cell, offset)
        if index == faulty:
            tap(cell, offset + VSS_TAP[0], VSS_TAP[1], "p", ("VSS",))
    return write(layout, path)


def buried_vdd_tap(path):
    # clean box, and beside it an ntap on VDD with nBuLay only under its N-well
    layout = new_layout()
    cell = layout.create_cell("top")
    draw_clean(cell)
    insert(cell, NBULAY, db.DBox(10.0, 0.0, 12.0, 2.0))
    insert(cell, NWELL, db.DBox(9.5, -0.5, 12.5, 2.5))
    tap(cell, 11.0, 1.0, "n", ("VDD",))
    return write(layout, path)


def two_top_cells(path):
    layout = new_layout()
    draw_clean(layout.create_cell("first"))
    second = layout.create_cell("second")
    draw_clean(second)
    tap(second, *VSS_TAP, "p", ("VSS",))
    return write(layout, path)


def no_box(path):
    layout = new_layout()
    cell = layout.create_cell("top")
    tap(cell, *VSS_TAP, "p", ("VSS",))
    return write(layout, path)


def garbled(path):
    path.write_bytes(random.Random(1).randbytes(4096))
    return path


def truncated(path):
    data = clean(path).read_bytes()
    path.write_bytes(data[: len(data) // 2])
    return path
