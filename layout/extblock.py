# EXTBlock over the rppd loads
#
# Magic writes rppd without EXTBlock (111/0), which the kit's decks need to see a resistor.
# Copy the pSD that Magic draws around each resistor onto EXTBlock in the resistor's own cell.
# Run as: klayout -zz -r layout/extblock.py -rd gds=FILE

import pya

layout = pya.Layout()
layout.read(gds)
polyres = layout.find_layer(128, 0)
psd = layout.find_layer(14, 0)
extblock = layout.layer(111, 0)

cells = 0
for cell in layout.each_cell():
    if polyres is None or cell.shapes(polyres).is_empty():
        continue
    region = pya.Region(cell.shapes(psd)).merged()
    cell.shapes(extblock).insert(region)
    cells += 1

layout.write(gds)
print(f"extblock: {cells} resistor cell(s) in {gds}")
