#!/usr/bin/env python3
import argparse
import sys

import klayout.db as db

from ring import InputError, layer_region, load, microns

NBULAY = (32, 0)
NWELL = (31, 0)
ACTIV = (1, 0)
PSD = (14, 0)
GATPOLY = (5, 0)
CONT = (6, 0)

# metal layer number, then the via above it
STACK = [
    ("Metal1", 8, 19),
    ("Metal2", 10, 29),
    ("Metal3", 30, 49),
    ("Metal4", 50, 66),
    ("Metal5", 67, 125),
    ("TopMetal1", 126, 133),
    ("TopMetal2", 134, None),
]
DRAWING, FILLER, SLIT, TEXT = 0, 22, 24, 25

RAILS = ("VDD", "VSS")

DESCRIPTION = """\
Checks that no tap inside an isolated P-well box of a GDS cell is tied to a
rail. A box is a merged nBuLay (32/0) polygon with P-well over it, as in
ring.py. A tap is an Activ (1/0) area that GatPoly (5/0) does not overlap and
that has a Cont (6/0) or touches a diffusion of the other type. It is P+
under pSD (14/0) and N+ elsewhere. A tap is inside a box when the two share
area. Its net is traced through Cont, Metal1 to TopMetal2 and their vias, and
named by the texts on the metal text layers (datatype 25). A tap inside a box
whose net carries VDD or VSS is a fault. A tap whose net carries no text is
reported but is not a fault. Every cell checked is meant to hold a box, so a
cell without one fails.
"""

EPILOG = """\
exit status: 0 when the cell holds at least one box and no fault,
1 on a fault or a cell without a box, 2 on an unreadable GDS or an unknown cell.
"""


def metal_region(layout, cell, number):
    drawn = layer_region(layout, cell, (number, DRAWING)) + layer_region(layout, cell, (number, FILLER))
    return drawn - layer_region(layout, cell, (number, SLIT))


def text_layer(layout, cell, number):
    index = layout.find_layer(number, TEXT)
    if index is None:
        return db.Texts()
    return db.Texts(cell.begin_shapes_rec(index))


def find_boxes(layout, cell):
    nwell = layer_region(layout, cell, NWELL).merged()
    boxes = db.Region()
    for polygon in layer_region(layout, cell, NBULAY).merged().each():
        box = db.Region(polygon)
        if not (box - nwell).is_empty():
            boxes += box
    return boxes


def extract(layout, cell):
    activ = layer_region(layout, cell, ACTIV).merged()
    psd = layer_region(layout, cell, PSD).merged()
    gatpoly = layer_region(layout, cell, GATPOLY).merged()
    cont = layer_region(layout, cell, CONT)

    # diffusion split by implant, gates cut out so that source and drain stay apart
    pplus = activ & psd
    nplus = activ - psd
    pdiff = pplus - gatpoly
    ndiff = nplus - gatpoly
    ptaps = pplus.not_overlapping(gatpoly)
    ntaps = nplus.not_overlapping(gatpoly)
    ptaps = ptaps.interacting(cont) + ptaps.interacting(ndiff)
    ntaps = ntaps.interacting(cont) + ntaps.interacting(pdiff)

    # Taps go on layers of their own, apart from the transistor diffusion
    # they may butt against, so that each net can hand back its taps.
    l2n = db.LayoutToNetlist(cell.name, layout.dbu)
    layers = {
        "ptap": ptaps.merged(),
        "ntap": ntaps.merged(),
        "psd": pdiff - ptaps,
        "nsd": ndiff - ntaps,
        "poly": gatpoly,
        "cont": cont,
    }
    for name, layer in layers.items():
        l2n.register(layer, name)
        l2n.connect(layer)
    for name in ("ptap", "ntap", "psd", "nsd", "poly"):
        l2n.connect(layers[name], layers["cont"])

    # butted taps join through the silicide
    l2n.connect(layers["ptap"], layers["nsd"])
    l2n.connect(layers["ntap"], layers["psd"])
    l2n.connect(layers["ptap"], layers["ntap"])

    texts = []
    below = layers["cont"]
    for name, number, via in STACK:
        metal = metal_region(layout, cell, number)
        label = text_layer(layout, cell, number)
        texts.append(l2n.register(label, f"{name}.text"))
        l2n.register(metal, name)
        l2n.connect(metal)
        l2n.connect(below, metal)
        l2n.connect(metal, label)
        if via is not None:
            below = layer_region(layout, cell, (via, DRAWING))
            l2n.register(below, f"{name}.via")
            l2n.connect(below)
            l2n.connect(metal, below)

    l2n.extract_netlist()
    circuit = l2n.netlist().circuit_by_name(cell.name)
    taps = []
    for net in circuit.each_net():
        labels = set()
        for label in texts:
            labels.update(text.string for text in l2n.texts_of_net(net, label).each())
        for kind in ("ptap", "ntap"):
            for polygon in l2n.shapes_of_net(net, layers[kind]).each():
                taps.append((polygon, sorted(labels)))
    return taps


def is_rail(label):
    return label.rstrip("!").upper() in RAILS


def check(layout, cell):
    dbu = layout.dbu
    boxes = find_boxes(layout, cell)
    if boxes.is_empty():
        return 0, 0, [f"no box (nBuLay with P-well over it) in {cell.name}"], []

    inside = []
    for polygon, labels in extract(layout, cell):
        if not db.Region(polygon).overlapping(boxes).is_empty():
            centre = polygon.bbox().center()
            inside.append(((centre.x, centre.y), labels))
    inside.sort()

    faults = []
    notes = []
    for (x, y), labels in inside:
        place = f"({microns(x, dbu)},{microns(y, dbu)}) in {cell.name}"
        if not labels:
            notes.append(f"tap on an unlabelled net at {place}")
        elif any(is_rail(label) for label in labels):
            faults.append(f"rail tap on {','.join(labels)} at {place}")
    return boxes.count(), len(inside), faults, notes


def main(argv):
    parser = argparse.ArgumentParser(
        prog="taps.py", description=DESCRIPTION, epilog=EPILOG,
        formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("gds", help="GDS file to read")
    parser.add_argument("--cell", help="cell to check, by default the single top cell")
    arguments = parser.parse_args(argv)

    try:
        layout, cell = load(arguments.gds, arguments.cell)
    except InputError as error:
        print(f"tap check: {error}", file=sys.stderr)
        return 2

    boxes, taps, faults, notes = check(layout, cell)
    for line in faults + notes:
        print(line)
    print(f"tap check: {boxes} boxes, {taps} taps, {len(faults)} faults")
    return 0 if boxes > 0 and not faults else 1


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
