#!/usr/bin/env python3
import argparse
import math
import pathlib
import sys

import klayout.db as db

NBULAY = (32, 0)
NWELL = (31, 0)
RING_WIDTH = 0.62

DESCRIPTION = """\
Checks that every isolated P-well box of a GDS cell is closed. A box is a
merged nBuLay (32/0) polygon with P-well over it, that is, with nBuLay not
covered by NWell (31/0). The P-well of every box must be enclosed by an
unbroken ring of NWell over nBuLay at least 0.62 um wide (nmosi.d).
Every cell checked is meant to hold a box, so a cell without one fails.
"""

EPILOG = """\
exit status: 0 when the cell holds at least one box and no fault,
1 on a fault or a cell without a box, 2 on an unreadable GDS or an unknown cell.
"""


class InputError(Exception):
    pass


def load(path, cell_name):
    path = pathlib.Path(path)
    if not path.is_file():
        raise InputError(f"no such GDS: {path}")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise InputError(f"cannot read {path}: {error}") from None

    if cell_name is not None:
        cell = layout.cell(cell_name)
        if cell is None:
            raise InputError(f"no cell {cell_name} in {path}")
        return layout, cell
    tops = layout.top_cells()
    if len(tops) != 1:
        names = ", ".join(sorted(top.name for top in tops)) or "none"
        raise InputError(f"{path} has {len(tops)} top cells ({names}); name the cell to check")
    return layout, tops[0]


def layer_region(layout, cell, spec):
    index = layout.find_layer(*spec)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index))


def microns(value, dbu):
    text = f"{value * dbu:.6f}".rstrip("0").rstrip(".")
    return "0" if text == "-0" else text


def place(edge, dbu):
    first, second = sorted([(edge.p1.x, edge.p1.y), (edge.p2.x, edge.p2.y)])
    return (f"({microns(first[0], dbu)},{microns(first[1], dbu)};"
            f"{microns(second[0], dbu)},{microns(second[1], dbu)})")


def check(layout, cell):
    dbu = layout.dbu
    # 0.62 / 0.001 is 620.0000000000001 in floating point, so round before ceil
    width = math.ceil(round(RING_WIDTH / dbu, 6))
    nbulay = layer_region(layout, cell, NBULAY).merged()
    nwell = layer_region(layout, cell, NWELL).merged()

    boxes = 0
    faults = []
    for polygon in nbulay.each():
        box = db.Region(polygon)
        pwell = box - nwell
        if pwell.is_empty():
            continue
        boxes += 1

        # gaps
        gaps = (pwell.edges() & box.edges()).merged()
        for edge in gaps.each():
            faults.append(f"ring gap at {place(edge, dbu)} in {cell.name}")

        # Grow the P-well by the ring width with square corners and keep what
        # leaves nBuLay. That is exact for sides at any spacing, errs to the
        # strict side diagonally at corners, and also finds a P-well that
        # touches the nBuLay edge in a single point. Growth within one ring
        # width of a gap belongs to that gap and is not reported again.
        outside = pwell.sized(width) - box - gaps.extended(width, width, width, width, False)
        narrow = (box.edges() & outside.edges()).merged()
        for edge in narrow.each():
            faults.append(f"ring narrower than {RING_WIDTH} um along {place(edge, dbu)} in {cell.name}")
        for piece in outside.not_interacting(narrow).each():
            bbox = piece.bbox()
            faults.append(f"ring narrower than {RING_WIDTH} um at "
                          f"({microns(bbox.left, dbu)},{microns(bbox.bottom, dbu)};"
                          f"{microns(bbox.right, dbu)},{microns(bbox.top, dbu)}) in {cell.name}")

    if boxes == 0:
        faults.append(f"no box (nBuLay with P-well over it) in {cell.name}")
    return boxes, faults


def main(argv):
    parser = argparse.ArgumentParser(
        prog="ring.py", description=DESCRIPTION, epilog=EPILOG,
        formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("gds", help="GDS file to read")
    parser.add_argument("cell", nargs="?", help="cell to check, by default the single top cell")
    arguments = parser.parse_args(argv)

    try:
        layout, cell = load(arguments.gds, arguments.cell)
    except InputError as error:
        print(f"ring check: {error}", file=sys.stderr)
        return 2

    boxes, faults = check(layout, cell)
    for fault in faults:
        print(fault)
    print(f"ring check: {boxes} boxes, {len(faults)} faults")
    return 0 if boxes > 0 and not faults else 1


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
