import sys

import klayout.db as db

# magic leaves EXTBlock off its poly resistors and nSD off rhigh, so add both over each body

POLYRES = (128, 0)
EXTBLOCK = (111, 0)
NSD = (7, 0)

path = sys.argv[1]
layout = db.Layout()
layout.read(path)
body = layout.find_layer(*POLYRES)
if body is None:
    sys.exit(0)
for cell in layout.each_cell():
    region = db.Region(cell.shapes(body))
    if region.is_empty():
        continue
    cell.shapes(layout.layer(*EXTBLOCK)).insert(region)
    if cell.name.startswith("rhigh"):
        cell.shapes(layout.layer(*NSD)).insert(region.sized(180))
layout.write(path)
