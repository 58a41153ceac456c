"""Adds EXTBlock (111/0) to every rppd cell of a GDS that Magic wrote (Magic leaves it out on IHP SG13G2).

The kit's own rppd cell carries EXTBlock over exactly its pSD (14/0) shapes; the same is done here.
Usage: $PYTHON_EXE layout/replica1_extblock.py build/layout/replica1.gds
"""
import sys
import klayout.db as db

path = sys.argv[1]
ly = db.Layout()
ly.read(path)
psd = ly.layer(14, 0)
ext = ly.layer(111, 0)
n = 0
for cell in ly.each_cell():
    if cell.name.startswith("rppd"):
        cell.shapes(ext).insert(db.Region(cell.shapes(psd)))
        n += 1
if n == 0:
    sys.exit(f"no rppd cell in {path}")
ly.write(path)
print(f"EXTBlock added to {n} rppd cells of {path}")
