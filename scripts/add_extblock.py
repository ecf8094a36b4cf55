"""Adds EXTBlock (111/0) over the poly resistors of a GDS that Magic wrote.

Magic writes IHP's rppd without EXTBlock, and reads a resistor back only
where EXTBlock is, so the extraction for LVS would lose every rppd. Run with
the Python that has the klayout module:
    $PYTHON_EXE scripts/add_extblock.py GDS
A GDS without resistors is left as it is.
"""

import sys

import klayout.db as db

GATPOLY = (5, 0)
POLYRES = (128, 0)
EXTBLOCK = (111, 0)

# EXTBlock encloses the resistor's GatPoly by 0.18 um (Rppd.d), and gaps
# under 0.31 um (EXTB.b) are filled
ENCLOSURE_UM = 0.18
MERGE_UM = 0.155


def main():
    path = sys.argv[1]
    layout = db.Layout()
    layout.read(path)
    top = layout.top_cell()
    index = {}
    for key in (GATPOLY, POLYRES, EXTBLOCK):
        index[key] = layout.layer(*key)

    # Find the resistor bodies and the poly that carries them
    bodies = db.Region(top.begin_shapes_rec(index[POLYRES]))
    if bodies.is_empty():
        print(f"{path}: no poly resistor, left as it is")
        return
    poly = db.Region(top.begin_shapes_rec(index[GATPOLY])) + bodies
    resistors = poly.merged().interacting(bodies)

    # Grow the block around them and close the narrow gaps
    grow = round(ENCLOSURE_UM / layout.dbu)
    merge = round(MERGE_UM / layout.dbu)
    block = resistors.sized(grow).sized(merge).sized(-merge).merged()
    top.shapes(index[EXTBLOCK]).insert(block)
    layout.write(path)
    print(f"{path}: EXTBlock over {resistors.count()} resistors in {block.count()} shapes")


if __name__ == "__main__":
    main()
