# EXTBlock over the poly resistors
#
# Magic writes rppd without EXTBlock (111/0), which the kit's LVS needs to see a resistor:
# this adds it over every PolyRes shape (128/0), grown by 0.18 um as the kit's cells draw it.

import sys

import klayout.db as db

POLYRES = (128, 0)
EXTBLOCK = (111, 0)
GROW_NM = 180


def add_extblock(path):
    layout = db.Layout()
    layout.read(path)
    polyres = layout.find_layer(*POLYRES)
    if polyres is None:
        sys.exit(f"{path}: no PolyRes shapes, so no resistor to mark")
    extblock = layout.layer(*EXTBLOCK)
    grow = int(round(GROW_NM / (layout.dbu * 1000)))
    marked = 0
    for cell in layout.each_cell():
        shapes = db.Region(cell.shapes(polyres))
        if shapes.is_empty():
            continue
        cell.shapes(extblock).insert(shapes.sized(grow))
        marked += shapes.count()
    layout.write(path)
    print(f"{path}: EXTBlock over {marked} PolyRes shapes")


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: add_extblock.py LAYOUT.gds")
    add_extblock(sys.argv[1])
