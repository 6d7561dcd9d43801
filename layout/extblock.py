# ==============================================================================
#  extblock.py              EXTBlock over the rppd resistors of a GDS
# ==============================================================================
"""Adds EXTBlock (111/0) over every rppd body of a GDS that Magic wrote.

Magic leaves the layer out of its GDS, and the kit's decks do not see an rppd
without it. The block is the resistor's own pSD (14/0), which Magic already
draws 0.18 um around the resistor poly, PolyRes (128/0) included.
"""

import sys

import klayout.db as db

PSD = (14, 0)
POLYRES = (128, 0)
EXTBLOCK = (111, 0)


def add_extblock(path):
    layout = db.Layout()
    layout.read(path)
    top = layout.top_cell()
    psd = db.Region(top.begin_shapes_rec(layout.layer(*PSD))).merged()
    bodies = db.Region(top.begin_shapes_rec(layout.layer(*POLYRES)))
    if bodies.is_empty():
        raise SystemExit(f"{path}: no rppd body (128/0) found")
    block = psd.interacting(bodies)
    top.shapes(layout.layer(*EXTBLOCK)).insert(block)
    layout.write(path)
    return block.count()


if __name__ == "__main__":
    if len(sys.argv) != 2:
        raise SystemExit("usage: extblock.py FILE.gds")
    print(f"EXTBlock: {add_extblock(sys.argv[1])} shapes")
