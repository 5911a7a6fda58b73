"""Add the rhigh marker layers that Magic's GDS output leaves off."""

import sys

import klayout.db as db

GATPOLY = (5, 0)
POLYRES = (128, 0)
NSD = (7, 0)
EXTBLOCK = (111, 0)
GROW_UM = 0.18


def mend(source, target):
    layout = db.Layout()
    layout.read(source)
    top = layout.top_cell()

    def region(layer):
        return db.Region(top.begin_shapes_rec(layout.layer(*layer)))

    # Magic keeps only the resistor heads on GatPoly, so the marker covers the body and the heads that touch it
    body = region(POLYRES)
    heads = region(GATPOLY).interacting(body.sized(layout.dbu * 2))
    grow = int(round(GROW_UM / layout.dbu))
    marker = (body + heads).merged().sized(grow)
    for layer in (NSD, EXTBLOCK):
        top.shapes(layout.layer(*layer)).insert(marker)

    layout.write(target)
    return body.count()


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: mend_gds.py MAGIC_GDS OUTPUT_GDS")
    if mend(sys.argv[1], sys.argv[2]) == 0:
        sys.exit(f"mend_gds: no rhigh body in {sys.argv[1]}")
