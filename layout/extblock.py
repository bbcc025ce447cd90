# ---------------------------------------------------------------------------
# extblock.py   EXTBlock over the rppd bodies of a Magic GDS
# ---------------------------------------------------------------------------
# Magic writes rppd without its EXTBlock layer (111/0), which the kit's DRC
# and LVS need to recognise the resistor. It is drawn here over the poly
# and PolyRes shapes that touch SalBlock, 0.2 um wider on every side, with
# the gaps between neighbouring segments filled so that EXTB.b holds.
import sys

import klayout.db as db

POLY     = (5, 0)
POLYRES  = (128, 0)
SALBLOCK = (28, 0)
EXTBLOCK = (111, 0)
GROW     = 0.2
CLOSE    = 0.3


def add_extblock(path):
    layout = db.Layout()
    layout.read(path)
    top = layout.top_cell()
    dbu = layout.dbu

    poly = db.Region(top.begin_shapes_rec(layout.layer(*POLY)))
    poly += db.Region(top.begin_shapes_rec(layout.layer(*POLYRES)))
    poly.merge()
    block = db.Region(top.begin_shapes_rec(layout.layer(*SALBLOCK)))
    bodies = poly.interacting(block)
    if bodies.is_empty():
        sys.exit(f"extblock.py: no rppd in {path}")

    grow = round(GROW / dbu)
    close = round(CLOSE / dbu)
    cover = bodies.sized(grow).merged().sized(close).sized(-close)
    top.shapes(layout.layer(*EXTBLOCK)).insert(cover)
    layout.write(path)
    print(f"extblock.py: {cover.count()} EXTBlock shapes in {path}")


def main():
    if len(sys.argv) < 2:
        sys.exit("usage: extblock.py GDS ...")
    for path in sys.argv[1:]:
        add_extblock(path)


if __name__ == "__main__":
    main()
