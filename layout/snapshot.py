"""Render a drawn cell's GDS to a small PNG with the PDK's layer colours.

Usage: python3 layout/snapshot.py build/gds/CELL.gds doc/layout_CELL.png [width_px]
Run with the Python that has the klayout module ($PYTHON_EXE).
"""

import os
import sys

import klayout.db as db
import klayout.lay as lay


def main(argv):
    if len(argv) not in (3, 4):
        sys.exit(__doc__)
    gds, png = argv[1], argv[2]
    width = int(argv[3]) if len(argv) == 4 else 900
    if not os.path.isfile(gds):
        sys.exit(f"no GDS at {gds}")
    pdk = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2")
    layer_props = os.path.join(pdk, "libs.tech", "klayout", "tech", "sg13g2.lyp")

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    index = view.load_layout(gds, True)
    if os.path.isfile(layer_props):
        view.load_layer_props(layer_props)
    view.max_hier()
    top = view.cellview(index).layout().top_cell()
    box = top.dbbox()
    height = max(200, int(width * box.height() / max(box.width(), 1e-3)))
    view.zoom_box(box.enlarged(1.0, 1.0))
    view.save_image(png, width, height)
    size = os.path.getsize(png)
    print(f"{png}: {width} x {height} px, {size // 1024} kB, cell {top.name} {box.width():.1f} x {box.height():.1f} um")


if __name__ == "__main__":
    main(sys.argv)
