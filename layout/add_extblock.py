"""Add the EXTBlock layer that Magic leaves out of rppd resistors in its GDS."""
import sys

import klayout.db as db

source, target = sys.argv[1], sys.argv[2]
layout = db.Layout()
layout.read(source)
gatpoly, polyres = layout.layer(5, 0), layout.layer(128, 0)
extblock = layout.layer(111, 0)
enclosure = layout.dbu and round(0.18 / layout.dbu)
gap = round(0.16 / layout.dbu)

for cell in layout.each_cell():
    bodies = db.Region(cell.shapes(polyres))
    if bodies.is_empty():
        continue
    poly = db.Region(cell.shapes(gatpoly)) + bodies
    resistors = poly.merged().interacting(bodies)
    # close the notches between array units, which EXTB.b would flag at under 0.31 um
    marker = resistors.sized(enclosure + gap).sized(-gap)
    cell.shapes(extblock).insert(marker)

layout.write(target)
