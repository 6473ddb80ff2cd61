# ------------------------------------------------------------------------------
# rhigh_layers.py  --  add nSD and EXTBlock to Magic's rhigh cells
# ------------------------------------------------------------------------------
import sys

import klayout.db as db

PSD      = (14, 0)
NSD      = (7, 0)
EXTBLOCK = (111, 0)

source, target = sys.argv[1:3]
layout = db.Layout()
layout.read(source)
psd = layout.layer(*PSD)

# rhigh takes nSD and EXTBlock exactly where pSD is (Rhi.b, Rhi.e)
for cell in layout.each_cell():
    if not cell.name.startswith("rhigh"):
        continue
    region = db.Region(cell.shapes(psd))
    for layer in (NSD, EXTBLOCK):
        cell.shapes(layout.layer(*layer)).insert(region)

layout.write(target)
