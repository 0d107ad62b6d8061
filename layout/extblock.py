# Adds EXTBlock (111/0) over SalBlock (28/0), which Magic leaves out of its rppd
import klayout.db as db

layout = db.Layout()
layout.read(gds)
salblock = layout.layer(28, 0)
extblock = layout.layer(111, 0)
for cell in layout.each_cell():
    cell.shapes(extblock).insert(cell.shapes(salblock))
layout.write(gds)
