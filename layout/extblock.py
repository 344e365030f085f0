# ------------------------------------------------------------------------------
# extblock.py: add EXTBlock over rppd resistors in a GDS
# ------------------------------------------------------------------------------
"""Usage: extblock.py FILE.gds

Magic's SG13G2 GDS output draws rppd without EXTBlock (111/0), and both the
kit's LVS deck and Magic's own GDS reader then see plain poly. The body is
PolyRes (128/0) under pSD (14/0) and SalBlock (28/0) without nSD (7/0). The
layer is added in the cell that holds the body, grown from the whole poly
strip as Magic's cifout EXTBLOCK rule does (0.18 um, notches under 0.31 um
closed), so the file is rewritten only when something is missing.
"""
import sys

import klayout.db as db

GATPOLY  = (5, 0)
NSD      = (7, 0)
PSD      = (14, 0)
SALBLOCK = (28, 0)
EXTBLOCK = (111, 0)
POLYRES  = (128, 0)

ENCLOSURE_UM = 0.18
NOTCH_UM     = 0.155


def local_region(layout, cell, layer):
    """Shapes of one layer in a cell and everything below it."""
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index))


def missing_extblock(layout, cell):
    """EXTBlock that the rppd bodies of this cell still lack."""
    polyres = local_region(layout, cell, POLYRES)
    body = (polyres & local_region(layout, cell, PSD)
            & local_region(layout, cell, SALBLOCK)) - local_region(layout, cell, NSD)
    if body.is_empty():
        return db.Region()

    strip = (local_region(layout, cell, GATPOLY) + polyres).merged()
    strip = strip.interacting(body)
    grow = int(round(ENCLOSURE_UM / layout.dbu))
    notch = int(round(NOTCH_UM / layout.dbu))
    target = strip.sized(grow).sized(notch).sized(-notch)
    return target - local_region(layout, cell, EXTBLOCK)


def main(argv):
    if len(argv) != 2:
        sys.stderr.write(__doc__)
        return 2
    path = argv[1]

    layout = db.Layout()
    try:
        layout.read(path)
    except Exception as error:  # klayout raises RuntimeError for most faults
        sys.stderr.write(f"extblock.py: cannot read {path}: {error}\n")
        return 1

    # bodies drawn locally in a cell get their layer in that cell
    added = {}
    polyres = layout.find_layer(*POLYRES)
    if polyres is not None:
        for cell in layout.each_cell():
            if cell.shapes(polyres).is_empty():
                continue
            missing = missing_extblock(layout, cell)
            if not missing.is_empty():
                added[cell.cell_index()] = missing
    if not added:
        return 0

    extblock = layout.layer(*EXTBLOCK)
    for index, missing in added.items():
        shapes = layout.cell(index).shapes(extblock)
        merged = (db.Region(shapes) + missing).merged()
        shapes.clear()
        shapes.insert(merged)

    try:
        layout.write(path)
    except Exception as error:
        sys.stderr.write(f"extblock.py: cannot write {path}: {error}\n")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
