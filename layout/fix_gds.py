"""Add the marker layers that Magic leaves out of its GDS for IHP poly resistors.

Magic writes rppd and rhigh without EXTBlock (111/0), and rhigh without nSD (7/0).
Each resistor cell that Magic generated gets EXTBlock over its poly (5/0) grown by
0.2 um; an rhigh cell gets nSD over the same box. Cells read from the kit's GDS are
left as they are. Usage: fix_gds.py IN.gds OUT.gds
"""
import sys

import klayout.db as db

GROW_UM = 0.2
POLY = (5, 0)
EXTBLOCK = (111, 0)
NSD = (7, 0)


def fix(path_in, path_out):
    layout = db.Layout()
    layout.read(path_in)
    poly = layout.find_layer(*POLY)
    extblock = layout.layer(*EXTBLOCK)
    nsd = layout.layer(*NSD)
    grow = int(round(GROW_UM / layout.dbu))
    fixed = 0
    for cell in layout.each_cell():
        kind = cell.name.split("_")[0]
        if kind not in ("rppd", "rhigh") or poly is None:
            continue
        region = db.Region(cell.begin_shapes_rec(poly))
        if region.is_empty():
            raise SystemExit(f"{cell.name}: resistor cell with no poly")
        box = region.bbox().enlarged(grow, grow)
        cell.shapes(extblock).insert(box)
        if kind == "rhigh":
            cell.shapes(nsd).insert(box)
        fixed += 1
    layout.write(path_out)
    return fixed


if __name__ == "__main__":
    if len(sys.argv) != 3:
        raise SystemExit("usage: fix_gds.py IN.gds OUT.gds")
    print(f"{fix(sys.argv[1], sys.argv[2])} resistor cells marked")
