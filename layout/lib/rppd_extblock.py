"""Add EXTBlock (111/0) to every rppd that Magic drew in a GDS, in place.

Magic's IHP set-up writes rppd without EXTBlock. As the kit's own rppd cell has it, EXTBlock covers the
resistor's poly (GatPoly 5/0 and PolyRes 128/0) and its salicide block (28/0), grown by the 0.18 um of the
kit's pSD over poly; the guard ring stays outside it.
Usage: $PYTHON_EXE layout/lib/rppd_extblock.py FILE.gds (called by the stage scripts)
"""
import sys

import klayout.db as db

GATPOLY, SALBLOCK, POLYRES, EXTBLOCK = (5, 0), (28, 0), (128, 0), (111, 0)
GROW_UM = 0.18


def main(path):
    layout = db.Layout()
    layout.read(path)
    grow = int(round(GROW_UM / layout.dbu))
    ext = layout.layer(*EXTBLOCK)
    done = 0
    for cell in layout.each_cell():
        if not cell.name.startswith("rppd"):
            continue
        body = db.Region()
        for spec in (GATPOLY, SALBLOCK, POLYRES):
            body.insert(cell.begin_shapes_rec(layout.layer(*spec)))
        if body.is_empty():
            sys.exit(f"{cell.name}: no resistor poly found")
        box = body.bbox()
        cell.shapes(ext).insert(db.Box(box.left - grow, box.bottom - grow, box.right + grow, box.top + grow))
        done += 1
    if done == 0:
        sys.exit(f"{path}: no rppd cell")
    layout.write(path)
    print(f"EXTBlock added to {done} rppd cell(s) in {path}")


if __name__ == "__main__":
    main(sys.argv[1])
