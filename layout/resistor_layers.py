"""Add the resistor marker layers that Magic leaves out of an IHP SG13G2 GDS.

Magic's rppd and rhigh generators write no EXTBlock (111/0), and rhigh no nSD (7/0). Both are
drawn here in every rppd_* and rhigh_* cell, over the resistor's poly and PolyRes grown by 0.18 um
and its SalBlock, which is where the PDK's own PCells draw them (Rppd_b and Rhi_c in its
technology parameters). The file is rewritten in place.

Usage: python3 layout/resistor_layers.py build/gds/CELL.gds
Run with the Python that has the klayout module ($PYTHON_EXE).
"""

import os
import sys

import klayout.db as db

POLY = (5, 0)
POLYRES = (128, 0)
SALBLOCK = (28, 0)
NSD = (7, 0)
EXTBLOCK = (111, 0)
MARGIN_UM = 0.18
CLOSE_UM = 0.16


def mark(layout):
    poly = layout.layer(*POLY)
    polyres = layout.layer(*POLYRES)
    salblock = layout.layer(*SALBLOCK)
    nsd = layout.layer(*NSD)
    extblock = layout.layer(*EXTBLOCK)
    margin = int(round(MARGIN_UM / layout.dbu))
    close = int(round(CLOSE_UM / layout.dbu))
    marked = {"rppd": 0, "rhigh": 0}
    for cell in layout.each_cell():
        kind = cell.name.split("_")[0]
        if kind not in marked:
            continue
        body = db.Region(cell.begin_shapes_rec(poly)) + db.Region(cell.begin_shapes_rec(polyres))
        if db.Region(cell.begin_shapes_rec(polyres)).is_empty():
            raise SystemExit(f"{cell.name}: no PolyRes on {POLYRES[0]}/{POLYRES[1]}")
        region = (body.merged().sized(margin) + db.Region(cell.begin_shapes_rec(salblock))).merged()
        # segments drawn side by side (nx) leave EXTBlock gaps under the 0.31 um space, so close them
        region = region.sized(close).sized(-close)
        cell.shapes(extblock).insert(region)
        if kind == "rhigh":
            cell.shapes(nsd).insert(region)
        marked[kind] += 1
    return marked


def main(argv):
    if len(argv) != 2:
        sys.exit(__doc__)
    path = argv[1]
    if not os.path.isfile(path):
        sys.exit(f"no GDS at {path}")
    layout = db.Layout()
    layout.read(path)
    marked = mark(layout)
    layout.write(path)
    print(f"{path}: EXTBlock in {marked['rppd']} rppd and {marked['rhigh']} rhigh cells, nSD in the rhigh cells")


if __name__ == "__main__":
    main(sys.argv)
