"""Add EXTBlock (111/0) over every rppd in a GDS written by Magic, which leaves it out."""

import sys

import klayout.db as db

GATPOLY = (5, 0)
POLYRES = (128, 0)
EXTBLOCK = (111, 0)
MARGIN_UM = 0.18


def add_extblock(path_in, path_out):
    layout = db.Layout()
    layout.read(path_in)
    tops = layout.top_cells()
    if len(tops) != 1:
        raise SystemExit(f"{path_in}: expected one top cell, found {len(tops)}")
    top = tops[0]

    poly = db.Region(top.begin_shapes_rec(layout.layer(*GATPOLY)))
    marker = db.Region(top.begin_shapes_rec(layout.layer(*POLYRES)))
    # Magic draws the body as PolyRes alone and GatPoly only under the heads
    bodies = (poly + marker).merged().interacting(marker)
    block = bodies.sized(round(MARGIN_UM / layout.dbu)).merged()
    top.shapes(layout.layer(*EXTBLOCK)).insert(block)
    layout.write(path_out)
    return block.count()


def main(argv):
    if len(argv) != 3:
        raise SystemExit("usage: extblock.py IN.gds OUT.gds")
    count = add_extblock(argv[1], argv[2])
    print(f"extblock: {count} shapes")


if __name__ == "__main__":
    main(sys.argv)
