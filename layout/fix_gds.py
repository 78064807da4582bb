"""Add the EXTBlock layer that Magic leaves out of its rppd cells."""

import sys

import klayout.db as db

EXTBLOCK = (111, 0)
SALBLOCK = (28, 0)
PSD = (14, 0)


def fix(path):
    layout = db.Layout()
    layout.read(path)
    extblock = layout.layer(*EXTBLOCK)
    marks = [layout.layer(*SALBLOCK), layout.layer(*PSD)]
    fixed = 0
    for cell in layout.each_cell():
        if not cell.name.startswith("rppd_"):
            continue
        area = db.Box()
        for layer in marks:
            area += cell.bbox_per_layer(layer)
        if area.empty():
            sys.exit(f"{path}: {cell.name} has no rppd body")
        cell.shapes(extblock).clear()
        cell.shapes(extblock).insert(area)
        fixed += 1
    if not fixed:
        sys.exit(f"{path}: no rppd cell found")
    layout.write(path)
    print(f"{path}: EXTBlock added to {fixed} rppd cells")


if __name__ == "__main__":
    fix(sys.argv[1])
