# Traga rppd EXTBlock

# Magic's GDS leaves out the EXTBlock layer (111/0) that the kit's rppd
# carries, and without it neither KLayout's deck nor LVS sees a resistor.
# This adds it in every generated rppd cell, over the cell's poly and its
# resistor body (PolyRes) grown by 0.18 um, as the kit's Magic output rules
# draw it.

import sys

import klayout.db as db

GATPOLY = (5, 0)
POLYRES = (128, 0)
EXTBLOCK = (111, 0)
GROWTH_UM = 0.18

path = sys.argv[1]
layout = db.Layout()
layout.read(path)
poly = layout.layer(*GATPOLY)
body = layout.layer(*POLYRES)
block = layout.layer(*EXTBLOCK)
count = 0
for cell in layout.each_cell():
    if not cell.name.startswith("rppd"):
        continue
    region = db.Region(cell.shapes(poly)) + db.Region(cell.shapes(body))
    if region.is_empty():
        raise SystemExit(f"extblock: rppd cell {cell.name} has no poly")
    cell.shapes(block).clear()
    cell.shapes(block).insert(region.sized(int(round(GROWTH_UM / layout.dbu))).merged())
    count += 1
if count == 0:
    raise SystemExit(f"extblock: no rppd cell in {path}")
layout.write(path)
print(f"extblock: {count} rppd cells in {path}")
