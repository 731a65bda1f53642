# ----------------------------------------------------------------------------
# extblock.py -- adds EXTBlock over Magic's rppd resistors
# ----------------------------------------------------------------------------
#
# Magic's GDS leaves EXTBlock (111/0) out, and without it the kit's decks
# see no rppd. It is drawn here as Magic's own output rule would draw it:
# the resistor's poly, heads included, grown by 0.18 um.

import sys

import klayout.db as db

path = sys.argv[1]
layout = db.Layout()
layout.read(path)
poly = layout.layer(5, 0)
marker = layout.layer(128, 0)
block = layout.layer(111, 0)

for cell in layout.each_cell():
    if cell.shapes(marker).is_empty():
        continue
    body = db.Region(cell.shapes(poly)) + db.Region(cell.shapes(marker))
    cell.shapes(block).insert(body.merged().sized(int(0.18 / layout.dbu)))

layout.write(path)
