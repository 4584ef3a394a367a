"""Add EXTBlock over the rppd resistors of a GDS written by Magic."""

import sys

import klayout.db as db

POLY = (5, 0)
POLYRES = (128, 0)
EXTBLOCK = (111, 0)
MARGIN_UM = 0.18


def main(source, target):
    layout = db.Layout()
    layout.read(source)
    margin = round(MARGIN_UM / layout.dbu)
    poly, polyres = layout.layer(*POLY), layout.layer(*POLYRES)
    block = layout.layer(*EXTBLOCK)
    count = 0

    # each cell's own resistor bodies, with their contact heads
    for cell in layout.each_cell():
        bodies = db.Region(cell.shapes(polyres))
        if bodies.is_empty():
            continue
        heads = db.Region(cell.shapes(poly)).interacting(bodies)
        covered = (heads + bodies).merged().sized(margin)
        cell.shapes(block).insert(covered)
        count += covered.count()
    layout.write(target)
    print(f"extblock: {count} shapes added, {target} written")


if __name__ == "__main__":
    main(*sys.argv[1:])
