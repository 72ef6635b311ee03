# Run by `terbik layout` as klayout -b -r with -rd folder=DIR. Magic writes
# a kit rhigh with its pSD but without the nSD and EXTBlock that the kit's
# PCell draws over the same area, and without them Magic's own GDS reader
# finds no rhigh. Both are added over the pSD of every cell named in
# DIR/rhigh_cells.txt, in each GDS of DIR that holds one; the other GDS
# files are left as Magic wrote them.
import pathlib

import klayout.db as db

PSD = (14, 0)
ADDED = ((7, 0), (111, 0))

work = pathlib.Path(folder)
names = (work / "rhigh_cells.txt").read_text().split()
for path in sorted(work.glob("*.gds")):
    layout = db.Layout()
    layout.read(str(path))
    cells = [layout.cell(name) for name in names if layout.has_cell(name)]
    if not cells:
        continue
    psd = layout.layer(*PSD)
    for cell in cells:
        implant = db.Region(cell.shapes(psd))
        if implant.is_empty():
            raise ValueError(f"{path.name}: {cell.name} has no pSD")
        for layer in ADDED:
            cell.shapes(layout.layer(*layer)).insert(implant)
    layout.write(str(path))
