import sys

import klayout.db as db

source, target = sys.argv[1], sys.argv[2]
layout = db.Layout()
layout.read(source)
gatpoly, polyres, extblock = layout.layer(5, 0), layout.layer(128, 0), layout.layer(111, 0)
enclosure = round(0.18 / layout.dbu)  # Rppd.d
closing = round(0.16 / layout.dbu)  # fills gaps under EXTB.b (0.31 um) between array units

# Magic writes rppd resistors without EXTBlock, which the kit's DRC deck and LVS use to find them.
# Draw it in each resistor cell around the body and its contact heads.
for cell in layout.each_cell():
    bodies = db.Region(cell.shapes(polyres))
    if bodies.is_empty():
        continue
    poly = (db.Region(cell.shapes(gatpoly)) + bodies).merged().interacting(bodies)
    cell.shapes(extblock).insert(poly.sized(enclosure + closing).sized(-closing))

layout.write(target)
