#!/usr/bin/env python3
"""Draws the drawn top (generator of docs/quench_fe.png), with KLayout's
Python module and the kit's layer colours.

Usage: $PYTHON_EXE docs/quench_fe_png.py GDS OUT.png (`make layout-png`
after `make layout`: build/layout/quench_fe.gds). Two panels, one above the
other: the whole top (the decap fills the right), and the 1.8 V area
(sense's 1.8 V part and the latch) with the guard rings round it, the
n-well ring (VDD) inside the p+ ring (VSS), between it and the 5 V leaves.
"""
import os
import sys

import klayout.db as db
import klayout.lay as lay

WIDTH = 1400
# the 1.8 V area's panel: the rings' bounding box and this much round it (um),
# enough to show the 5 V neighbours
MARGIN = 6.0


def view_of(gds, lyp):
    v = lay.LayoutView()
    v.load_layout(gds, True)
    v.load_layer_props(lyp)
    v.max_hier()
    v.set_config("background-color", "#ffffff")
    v.set_config("grid-visible", "false")
    v.set_config("text-visible", "false")
    return v


def rings_box(gds):
    """Bounding box of the top cell's own n-well (the ring's; the top draws no
    other n-well), grown by the p+ ring and a margin."""
    ly = db.Layout()
    ly.read(gds)
    top = ly.top_cell()
    li = ly.find_layer(64, 20)
    shapes = db.Region(top.shapes(li)) if li is not None else db.Region()
    if shapes.is_empty():
        raise SystemExit("quench_fe_png: the top draws no n-well: no rings to show")
    b = shapes.bbox()
    d = ly.dbu
    return db.DBox(b.left * d - MARGIN, b.bottom * d - MARGIN, b.right * d + MARGIN, b.top * d + MARGIN)


def panel(v, box, height):
    v.zoom_box(box)
    return v.get_pixels(WIDTH, height)


def main():
    if len(sys.argv) != 3:
        raise SystemExit(__doc__)
    gds, out = sys.argv[1], sys.argv[2]
    lyp = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/klayout/tech/sky130A.lyp")
    v = view_of(gds, lyp)
    whole = v.active_cellview().layout().top_cell().dbbox().enlarged(2.0, 2.0)
    h1 = int(WIDTH * whole.height() / whole.width())
    rb = rings_box(gds)
    h2 = int(WIDTH * rb.height() / rb.width())
    a = panel(v, whole, h1)
    b = panel(v, rb, h2)
    gap = 8
    img = lay.PixelBuffer(WIDTH, h1 + gap + h2)
    img.fill(0xFFFFFFFF)
    for y in range(h1):
        for x in range(WIDTH):
            img.set_pixel(x, y, a.pixel(x, y))
    for y in range(h2):
        for x in range(WIDTH):
            img.set_pixel(x, h1 + gap + y, b.pixel(x, y))
    for x in range(WIDTH):
        for y in range(h1 + 2, h1 + gap - 2):
            img.set_pixel(x, y, 0xFF808080)
    img.write_png(out)
    print(f"quench_fe_png: wrote {out} ({WIDTH} x {h1 + gap + h2}; rings' panel {rb})")


if __name__ == "__main__":
    main()
