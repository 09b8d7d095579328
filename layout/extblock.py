# ----------------------------------------------------------------------
# extblock.py  EXTBlock over the poly resistors of a Magic GDS
# ----------------------------------------------------------------------
"""Magic writes rppd without its EXTBlock layer (111/0), so neither the
kit's DRC nor a GDS read back into Magic sees a resistor there. Each
resistor body (PolyRes) with its poly heads gets EXTBlock grown by 0.18 um,
the rule that Magic's own output style would apply."""

import sys

import klayout.db as db

POLYRES  = (128, 0)
GATPOLY  = (5, 0)
EXTBLOCK = (111, 0)
GROW_UM  = 0.18


def main(path):
    layout = db.Layout()
    layout.read(path)
    body = layout.layer(*POLYRES)
    poly = layout.layer(*GATPOLY)
    block = layout.layer(*EXTBLOCK)
    grow = round(GROW_UM / layout.dbu)
    count = 0
    for cell in layout.each_cell():
        resistors = db.Region(cell.shapes(body))
        if resistors.is_empty():
            continue
        heads = db.Region(cell.shapes(poly)).interacting(resistors)
        cell.shapes(block).insert((resistors + heads).merged().sized(grow))
        count += resistors.count()
    layout.write(path)
    print(f"extblock: {count} resistor bodies in {path}")
    return 0 if count else 1


if __name__ == "__main__":
    sys.exit(main(sys.argv[1]))
