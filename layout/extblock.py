# ----------------------------------------------------------------------------
# extblock.py
# Add the rppd EXTBlock layer that Magic leaves out
# ----------------------------------------------------------------------------

import sys

import klayout.db as db

GATPOLY = (5, 0)
POLYRES = (128, 0)
EXTBLOCK = (111, 0)

# Magic reads a resistor only under EXTBlock, and the kit's deck asks for
# 0.18 um of it around the resistor's poly, heads included.
ENCLOSURE = 0.18


def main(path):
    layout = db.Layout()
    layout.read(path)
    top = layout.top_cell()

    def region(layer):
        index = layout.find_layer(*layer)
        if index is None:
            return db.Region()
        return db.Region(top.begin_shapes_rec(index))

    bodies = region(POLYRES)
    if bodies.is_empty():
        sys.exit(f"{path}: no rppd body (128/0) found")

    heads = region(GATPOLY).interacting(bodies.sized(10))
    grow = int(round(ENCLOSURE / layout.dbu))
    block = (bodies + heads).merged().sized(grow)

    target = layout.layer(*EXTBLOCK)
    top.shapes(target).insert(block.merged())
    layout.write(path)
    print(f"{path}: {block.count()} EXTBlock shapes")


if __name__ == "__main__":
    main(sys.argv[1])
