"""Adds EXTBlock (111/0) over the salicide block of every rppd that Magic wrote.

Magic's GDS output leaves EXTBlock out, and without it the kit's extraction
does not see a resistor. Usage: extblock.py GDS
"""
import sys

import klayout.db as db

path = sys.argv[1]
layout = db.Layout()
layout.read(path)
salblock = layout.find_layer(28, 0)
extblock = layout.layer(111, 0)
count = 0
for cell in layout.each_cell():
    if cell.name.startswith("rppd") and salblock is not None:
        region = db.Region(cell.shapes(salblock))
        if region.is_empty():
            sys.exit(f"{cell.name} has no salicide block")
        cell.shapes(extblock).insert(region)
        count += 1
if count == 0:
    sys.exit("no rppd cell found")
layout.write(path)
print(f"EXTBlock added to {count} rppd cells")
