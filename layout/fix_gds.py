# Adds the implant layers that Magic leaves off its poly resistors, for any cell: fix_gds.py IN.gds OUT.gds
#
# Magic writes rppd and rhigh without EXTBlock (111/0), and rhigh without nSD
# (7/0). Both are drawn here the way Magic's own output rules would, over the
# resistor body and its poly heads grown by 0.18 um, in the resistor's cell.
# rhigh cells are found by Magic's gencell names (rhigh_*).

import sys

import klayout.db as db

POLY = (5, 0)
BODY_MARKERS = [(128, 0), (24, 0)]
EXTBLOCK = (111, 0)
NSD = (7, 0)
GROW_UM = 0.18
MERGE_UM = 0.155


def region(layout, cell, spec):
    index = layout.find_layer(*spec)
    if index is None:
        return db.Region()
    return db.Region(cell.shapes(index))


def main(source, target):
    layout = db.Layout()
    layout.read(source)
    dbu = layout.dbu
    grow = round(GROW_UM / dbu)
    merge = round(MERGE_UM / dbu)
    extblock = layout.layer(*EXTBLOCK)
    nsd = layout.layer(*NSD)
    changed = 0

    for cell in layout.each_cell():
        bodies = db.Region()
        for spec in BODY_MARKERS:
            bodies += region(layout, cell, spec)
        if bodies.is_empty():
            continue
        poly = region(layout, cell, POLY)
        resistor = (poly.interacting(bodies) + bodies).merged()
        implant = resistor.sized(grow).sized(merge).sized(-merge)
        if region(layout, cell, EXTBLOCK).is_empty():
            cell.shapes(extblock).insert(implant)
            changed += 1
        if cell.name.startswith("rhigh") and region(layout, cell, NSD).is_empty():
            cell.shapes(nsd).insert(implant)
            changed += 1

    if changed == 0:
        sys.exit("fix_gds: no resistor cell needed a fix in " + source)
    layout.write(target)
    print(f"fix_gds: {changed} layers added, {target}")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: fix_gds.py IN.gds OUT.gds")
    main(sys.argv[1], sys.argv[2])
