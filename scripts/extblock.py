"""Add the EXTBlock layer (111/0) that Magic leaves out around rppd bodies."""

import sys

import klayout.db as db

POLY = (5, 0)
POLYRES = (128, 0)
EXTBLOCK = (111, 0)


def add_extblock(path):
    layout = db.Layout()
    layout.read(path)
    poly = layout.layer(*POLY)
    polyres = layout.layer(*POLYRES)
    extblock = layout.layer(*EXTBLOCK)
    grow = int(round(0.18 / layout.dbu))
    merge = int(round(0.155 / layout.dbu))
    count = 0
    for cell in layout.each_cell():
        bodies = db.Region(cell.shapes(polyres))
        if bodies.is_empty():
            continue
        heads = db.Region(cell.shapes(poly)).interacting(bodies.sized(1))
        block = (bodies + heads).merged().sized(grow).sized(merge).sized(-merge)
        cell.shapes(extblock).insert(block)
        count += bodies.count()
    if count == 0:
        sys.exit(f"{path}: no rppd body found")
    layout.write(path)
    print(f"{path}: EXTBlock over {count} resistor bodies")


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: extblock.py LAYOUT.gds")
    add_extblock(sys.argv[1])
