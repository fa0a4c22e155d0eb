# ------------------------------------------------------------------------------
# extblock.py  Adds EXTBlock to the rppd cells of a Magic GDS
# ------------------------------------------------------------------------------
# Magic writes rppd without EXTBlock (111/0), which the kit's DRC and LVS
# need. It is drawn over the resistor's poly, grown by 0.18 um as the kit's
# own cells do.
import sys

import klayout.db as db

layout = db.Layout()
layout.read(sys.argv[1])
poly = layout.layer(5, 0)
polyres = layout.layer(128, 0)
extblock = layout.layer(111, 0)
grow = int(round(0.18 / layout.dbu))

for cell in layout.each_cell():
    marker = db.Region(cell.shapes(polyres))
    if marker.is_empty():
        continue
    body = db.Region(cell.shapes(poly)).merged() + marker
    cell.shapes(extblock).insert(body.merged().sized(grow))

layout.write(sys.argv[1])
