import klayout.db as db

ACTIV = (1, 0)
GATPOLY = (5, 0)
CONT = (6, 0)
PSD = (14, 0)
NWELL = (31, 0)
NBULAY = (32, 0)
METAL1 = 8
METAL3 = 30
METAL4 = 50
DRAWING, TEXT = 0, 25

CELL = "lab8"
BOX_WIDTH = 20.0
BOX_HEIGHT = 8.0
RING = 0.85
BAR_LENGTH = 12.0
BAR_WIDTH = 0.3
TAP = 0.46

# height of each pin bar over the box, whose left edge is the cell's at x = 0
PINS = {"VDD": 1.5, "VSS": 2.5, "PW": 3.5, "NW": 4.5}
VSS_TAP = (4.0, 6.0)

NETLIST = """\
* lab region of two inverters and a clock gate
.SUBCKT inv A Y VDD VSS PW NW
XMN1 Y A VSS {nmos_body} sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
* the body of XMP1 comes on its continuation line
XMP1 Y A VDD
+ {pmos_body} SG13_LV_PMOS w = 0.45u
+ l=0.13u ng=1 m=1
.ENDS inv

.subckt {cell} {ports}
x1 D net1 VDD VSS PW NW inv
x3 net1 Q VDD VSS ; the wells follow
+ PW NW inv
XMP2 Q CLK VDD {top_pmos_body} sg13_lv_pmos w=0.45u l=0.13u
M5 net1 CLK 0 PW sg13_lv_nmos w=0.3u l=0.13u
XR1 Q VSS PW rhigh w=0.5e-6 l=0.96e-6
{extra}.ends {cell}
"""


def new_layout():
    layout = db.Layout()
    layout.dbu = 0.001
    return layout


def insert(cell, spec, shape):
    cell.shapes(cell.layout().layer(*spec)).insert(shape)


def square(x, y, size):
    return db.DBox(x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def draw_box(cell, gap=False):
    insert(cell, NBULAY, db.DBox(0, 0, BOX_WIDTH, BOX_HEIGHT))
    arms = [
        db.DBox(0, 0, BOX_WIDTH, RING),
        db.DBox(BOX_WIDTH - RING, 0, BOX_WIDTH, BOX_HEIGHT),
        db.DBox(0, BOX_HEIGHT - RING, BOX_WIDTH, BOX_HEIGHT),
    ]
    if not gap:
        arms.append(db.DBox(0, 0, RING, BOX_HEIGHT))
    for arm in arms:
        insert(cell, NWELL, arm)

    # nmos
    active = db.DBox(8.0, 5.5, 10.0, 6.5)
    insert(cell, ACTIV, active)
    insert(cell, GATPOLY, db.DBox(8.935, 5.32, 9.065, 6.68))


def draw_vss_tap(cell):
    x, y = VSS_TAP
    insert(cell, ACTIV, square(x, y, TAP))
    insert(cell, PSD, square(x, y, TAP + 0.06))
    insert(cell, CONT, square(x, y, 0.16))
    insert(cell, (METAL1, DRAWING), square(x, y, 0.5))
    insert(cell, (METAL1, TEXT), db.DText("VSS", db.DTrans(x, y)))


def draw_pin(cell, name, start=0.0, length=BAR_LENGTH, metal=METAL4, datatype=TEXT):
    y = PINS[name]
    insert(cell, (metal, DRAWING), db.DBox(start, y, start + length, y + BAR_WIDTH))
    insert(cell, (metal, datatype), db.DText(name, db.DTrans(start + 0.1, y + BAR_WIDTH / 2)))


def layout(path, cell=CELL, pin="VDD", start=0.0, length=BAR_LENGTH, metal=METAL4,
           datatype=TEXT, absent=(), gap=False, vss_tap=False, subcells=()):
    """The region's layout; start, length, metal and datatype apply to the bar of pin."""
    drawing = new_layout()
    top = drawing.create_cell(cell)
    draw_box(top, gap)
    for name in PINS:
        if name in absent:
            continue
        if name == pin:
            draw_pin(top, name, start, length, metal, datatype)
        else:
            draw_pin(top, name)
    if vss_tap:
        draw_vss_tap(top)
    for index, name in enumerate(subcells):
        child = drawing.create_cell(name)
        insert(child, (METAL1, DRAWING), db.DBox(0, 0, 0.5, 0.5))
        top.insert(db.DCellInstArray(child.cell_index(), db.DTrans(14.0 + index, 6.0)))
    drawing.write(str(path))
    return path


def netlist(path, cell=CELL, ports=("VDD", "VSS", "PW", "NW", "CLK", "D", "Q"),
            nmos_body="PW", pmos_body="NW", top_pmos_body="NW", extra="", replace=None):
    text = NETLIST.format(cell=cell, ports=" ".join(ports), nmos_body=nmos_body,
                          pmos_body=pmos_body, top_pmos_body=top_pmos_body, extra=extra)
    if replace is not None:
        text = text.replace(*replace)
    path.write_text(text)
    return path
