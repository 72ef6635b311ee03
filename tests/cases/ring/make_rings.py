import random

import klayout.db as db

ACTIV = (1, 0)
GATPOLY = (5, 0)
NWELL = (31, 0)
NBULAY = (32, 0)

# smallest box around one NMOS: active plus 1.24 um on each side
BOX_WIDTH = 4.77
BOX_HEIGHT = 3.48
ENCLOSURE = 1.24
RING = 0.85
SIDES = ("bottom", "right", "top", "left")


def new_layout():
    layout = db.Layout()
    layout.dbu = 0.001
    return layout


def insert(cell, spec, shape):
    cell.shapes(cell.layout().layer(*spec)).insert(shape)


def draw_box(cell, x=0.0, y=0.0, width=BOX_WIDTH, height=BOX_HEIGHT,
             ring=RING, beyond=0.0, inset=0.0, missing=()):
    insert(cell, NBULAY, db.DBox(x, y, x + width, y + height))

    # ring as four overlapping rectangles, the way Magic paints it
    left, bottom = x + inset - beyond, y + inset - beyond
    right, top = x + width - inset + beyond, y + height - inset + beyond
    reach = ring + beyond
    arms = {
        "bottom": db.DBox(left, bottom, right, bottom + reach),
        "right": db.DBox(right - reach, bottom, right, top),
        "top": db.DBox(left, top - reach, right, top),
        "left": db.DBox(left, bottom, left + reach, top),
    }
    for side in SIDES:
        if side not in missing:
            insert(cell, NWELL, arms[side])

    # nmos
    active = db.DBox(x + ENCLOSURE, y + ENCLOSURE, x + ENCLOSURE + 2.29, y + ENCLOSURE + 1.0)
    insert(cell, ACTIV, active)
    insert(cell, GATPOLY, db.DBox(active.center().x - 0.065, active.bottom - 0.18,
                                  active.center().x + 0.065, active.top + 0.18))


def write(layout, path):
    layout.write(str(path))
    return path


def box(path, **options):
    layout = new_layout()
    draw_box(layout.create_cell("top"), **options)
    return write(layout, path)


def box_with_inner_nwell(path, touching):
    layout = new_layout()
    cell = layout.create_cell("top")
    width = 8.0
    draw_box(cell, width=width)

    # pmos well abutting the top and right arms, or an island clear of the ring
    if touching:
        well = db.DBox(4.6, 1.6, width - RING, BOX_HEIGHT - RING)
    else:
        well = db.DBox(4.6, 1.2, 6.2, 2.3)
    insert(cell, NWELL, well)
    insert(cell, ACTIV, db.DBox(well.left + 0.31, well.bottom + 0.31,
                                well.left + 0.91, well.bottom + 0.61))
    return write(layout, path)


def two_boxes(path, broken):
    layout = new_layout()
    cell = layout.create_cell("top")
    for index, offset in enumerate((0.0, 10.0)):
        missing = ("left",) if (broken == "first") == (index == 0) else ()
        draw_box(cell, x=offset, missing=missing)
    return write(layout, path)


def placed_box(path, x, y, missing=()):
    layout = new_layout()
    top = layout.create_cell("top")
    child = layout.create_cell("iso")
    draw_box(child, missing=missing)
    top.insert(db.DCellInstArray(child.cell_index(), db.DTrans(x, y)))
    return write(layout, path)


def corner_touch(path):
    # L-shaped box whose P-well meets the inner corner of nBuLay in one point
    layout = new_layout()
    cell = layout.create_cell("top")
    nbulay = db.Region()
    nbulay.insert(db.Box(0, 0, 8000, 4000))
    nbulay.insert(db.Box(0, 0, 4000, 8000))
    nbulay.merge()
    pwell = db.Region(db.Box(1000, 1000, 4000, 4000))
    cell.shapes(layout.layer(*NBULAY)).insert(nbulay)
    cell.shapes(layout.layer(*NWELL)).insert(nbulay - pwell)
    insert(cell, ACTIV, db.DBox(2.0, 2.0, 3.0, 2.5))
    return write(layout, path)


def no_box(path):
    layout = new_layout()
    cell = layout.create_cell("top")
    insert(cell, ACTIV, db.DBox(1.24, 1.24, 3.53, 2.24))
    return write(layout, path)


def buried_nwell(path):
    # nBuLay only under an N-well, as Magic writes it under an ntap
    layout = new_layout()
    cell = layout.create_cell("top")
    insert(cell, NBULAY, db.DBox(0, 0, 3.0, 2.0))
    insert(cell, NWELL, db.DBox(-0.5, -0.5, 3.5, 2.5))
    return write(layout, path)


def two_top_cells(path):
    layout = new_layout()
    draw_box(layout.create_cell("first"))
    draw_box(layout.create_cell("second"), missing=("top",))
    return write(layout, path)


def garbled(path):
    path.write_bytes(random.Random(1).randbytes(4096))
    return path


def truncated(path):
    data = box(path).read_bytes()
    path.write_bytes(data[: len(data) // 2])
    return path
