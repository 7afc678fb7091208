# ============================================================================
# gds_extblock.py  EXTBlock over the poly resistors that Magic writes
# ============================================================================

# Magic writes the kit's rppd cells without EXTBlock (111/0), and without it
# a read of the GDS finds no resistor there. The block is drawn over each
# resistor body (the poly resistor mark, 128/0), as the kit's own cells have
# it.

import sys

import klayout.db as db

if len(sys.argv) != 2:
    sys.exit("usage: gds_extblock.py BLOCK.gds")
gds = sys.argv[1]
layout = db.Layout()
layout.read(gds)
mark = layout.find_layer(128, 0)
block = layout.layer(111, 0)
count = 0
for cell in layout.each_cell():
    if not cell.name.startswith("rppd") or mark is None:
        continue
    for shape in cell.shapes(mark).each():
        cell.shapes(block).insert(shape.polygon)
        count += 1
layout.write(gds)
print(f"{gds}: EXTBlock over {count} resistor bodies")
