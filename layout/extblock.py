# ------------------------------------------------------------------------------
# extblock.py  --  EXTBlock over the rppd cells of a Magic GDS
# ------------------------------------------------------------------------------

# Magic writes rppd without EXTBlock, which must enclose the resistor's poly
# by 0.18 um (Rppd.d). Run as: klayout -zz -r layout/extblock.py -rd gds=FILE

import pya

POLY = pya.LayerInfo(5, 0)
POLYRES = pya.LayerInfo(128, 0)
EXTBLOCK = pya.LayerInfo(111, 0)
ENCLOSURE_UM = 0.18

layout = pya.Layout()
layout.read(gds)
poly = layout.find_layer(POLY)
polyres = layout.find_layer(POLYRES)
extblock = layout.layer(EXTBLOCK)
grow = int(round(ENCLOSURE_UM / layout.dbu))

count = 0
for cell in layout.each_cell():
    if polyres is None or cell.shapes(polyres).is_empty():
        continue
    region = pya.Region(cell.shapes(poly))
    cell.shapes(extblock).insert(region.bbox().enlarged(grow, grow))
    count += 1

if count == 0:
    raise SystemExit(f"extblock: no rppd cell in {gds}")
layout.write(gds)
print(f"extblock: EXTBlock added to {count} cell(s)")
