# Copies pSD onto EXTBlock (111/0) in every rppd cell of a GDS written by Magic
import pya

layout = pya.Layout()
layout.read(gds)
psd = layout.layer(14, 0)
extblock = layout.layer(111, 0)

count = 0
for cell in layout.each_cell():
    if cell.name.startswith("rppd_"):
        cell.shapes(extblock).insert(pya.Region(cell.shapes(psd)))
        count += 1

layout.write(gds)
print(f"EXTBlock added in {count} rppd cells of {gds}")
