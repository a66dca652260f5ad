"""Copy a Magic GDS and add the resistor marker layers that Magic leaves out.

The layout script lists each resistor body in NAME.marks beside the raw GDS,
one line 'rhigh|rppd x1 y1 x2 y2' in um.
"""
import os
import sys

import klayout.db as db

EXTBLOCK = (111, 0)
NSD = (7, 0)
GROW = 0.18    # the kit's marker margin around the body


def main(raw, out):
    layout = db.Layout()
    layout.read(raw)
    top = layout.top_cell()
    marks = os.path.splitext(raw)[0].replace(".raw", "") + ".marks"
    bodies = []
    if os.path.exists(marks):
        for line in open(marks):
            kind, *box = line.split()
            bodies.append((kind, [float(v) for v in box]))

    for kind, (x1, y1, x2, y2) in bodies:
        box = db.DBox(x1 - GROW, y1 - GROW, x2 + GROW, y2 + GROW)
        layers = [EXTBLOCK] + ([NSD] if kind == "rhigh" else [])
        for layer, datatype in layers:
            top.shapes(layout.layer(layer, datatype)).insert(box)

    # Merge overlapping marks so that they form one shape each
    for layer, datatype in (EXTBLOCK, NSD):
        index = layout.layer(layer, datatype)
        region = db.Region(top.shapes(index)).merged()
        top.shapes(index).clear()
        top.shapes(index).insert(region)

    layout.write(out)


if __name__ == "__main__":
    main(sys.argv[1], sys.argv[2])
