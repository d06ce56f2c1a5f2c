"""Add EXTBlock (111/0) over every rppd body in a GDS that Magic wrote."""
import sys

import klayout.db as db

POLYRES = (128, 0)
EXTBLOCK = (111, 0)
GATPOLY = (5, 0)


def add_extblock(path):
    layout = db.Layout()
    layout.read(path)
    polyres = layout.find_layer(*POLYRES)
    if polyres is None:
        return 0
    extblock = layout.layer(*EXTBLOCK)
    gatpoly = layout.layer(*GATPOLY)
    count = 0
    for cell in layout.each_cell():
        bodies = db.Region(cell.shapes(polyres))
        if bodies.is_empty():
            continue
        # the whole poly bar of each body, heads included
        bars = db.Region(cell.shapes(gatpoly)).interacting(bodies)
        for polygon in (bars + bodies).merged().each():
            cell.shapes(extblock).insert(polygon.bbox())
            count += 1
    layout.write(path)
    return count


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: extblock.py FILE.gds")
    print(f"extblock: {add_extblock(sys.argv[1])} rppd bodies covered in {sys.argv[1]}")
