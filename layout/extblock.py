# rppd EXTBlock patch

import sys

import klayout.db as db

POLYRES = (128, 0)
PSD = (14, 0)
EXTBLOCK = (111, 0)

# Add EXTBlock over the pSD of every cell that holds a poly resistor
# Magic writes rppd without it, and the kit's LVS then sees plain poly.
path = sys.argv[1]
layout = db.Layout()
layout.read(path)
polyres = layout.find_layer(*POLYRES)
psd = layout.find_layer(*PSD)
extblock = layout.layer(*EXTBLOCK)
patched = 0
if polyres is not None and psd is not None:
    for cell in layout.each_cell():
        if cell.shapes(polyres).is_empty():
            continue
        region = db.Region(cell.shapes(psd))
        cell.shapes(extblock).insert(region.merged())
        patched += 1
layout.write(path)
print(f"extblock: {patched} resistor cells patched in {path}")
