# Copies SalBlock (28/0) onto EXTBlock (111/0) in place, for the rppd bodies
# that Magic writes without EXTBlock. Run as: klayout -b -r extblock.py -rd gds=FILE
import klayout.db as db

layout = db.Layout()
layout.read(gds)
salblock = layout.layer(28, 0)
extblock = layout.layer(111, 0)
for cell in layout.each_cell():
    cell.shapes(extblock).insert(cell.shapes(salblock))
layout.write(gds)
