import sys

import klayout.db as db

# Magic writes rppd without EXTBlock, and without it the kit's decks see no resistor.
# Each rppd cell gets EXTBlock over its poly, heads included, grown by 0.18 um.
path = sys.argv[1]
layout = db.Layout()
layout.read(path)
poly = layout.layer(5, 0)
polyres = layout.layer(128, 0)
extblock = layout.layer(111, 0)
count = 0
for cell in layout.each_cell():
    if cell.shapes(polyres).is_empty():
        continue
    body = db.Region(cell.shapes(polyres)) + db.Region(cell.shapes(poly))
    cell.shapes(extblock).insert(body.merged().sized(180))
    count += 1
if count == 0:
    sys.exit(f"{path}: no rppd found")
layout.write(path)
print(f"EXTBlock added to {count} rppd cells")
