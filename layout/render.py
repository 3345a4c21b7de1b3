"""$PYTHON_EXE layout/render.py CELL PNG [--window LEFT BOTTOM RIGHT TOP] [--bits]

Draws build/gds/CELL.gds in the kit's colours, whole or within a window in um. --bits, for
gd_trim, shades every unit capacitor and every switch slice in the colour of its bit.
"""

import argparse
import os
import sys

import klayout.db as db
import klayout.lay as lay

PROPERTIES = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
WIDTH = 800

# one overlay layer a bit, on datatypes the kit leaves unused
BIT_LAYER = 1000
BIT_COLOURS = {0: 0xe41a1c, 1: 0x377eb8, 2: 0x4daf4a, 3: 0x984ea3, 4: 0xff7f00, 5: 0xa65628, "spare": 0x999999}


def trim_bit_boxes():
    """(bit, box) of every unit and switch slice of both halves, from the drawing script's geometry."""
    sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
    import gd_trim

    boxes = []
    for sign in (1, -1):
        for column in range(8):
            for row in range(8):
                left, bottom = gd_trim.trim_mim_left(column), gd_trim.trim_mim_bottom(row)
                right = left + gd_trim.TRIM_UNIT
                boxes.append((gd_trim.trim_bit(column, row),
                              db.DBox(sign * left, bottom, sign * right, bottom + gd_trim.TRIM_UNIT)))
        for place, bit in enumerate(gd_trim.TRIM_SLICE_BITS):
            left = gd_trim.trim_slice_x(place) - 0.5
            right = left + 14.0
            boxes.append((bit, db.DBox(sign * left, gd_trim.TRIM_PRING_BOTTOM, sign * right,
                                       gd_trim.TRIM_NRING_TOP)))
    return boxes


def add_bit_overlay(view):
    layout = view.active_cellview().layout()
    top = view.active_cellview().cell
    for index, (bit, colour) in enumerate(BIT_COLOURS.items()):
        layer = layout.layer(BIT_LAYER, index)
        for which, box in trim_bit_boxes():
            if which == bit:
                top.shapes(layer).insert(box)
        properties = lay.LayerPropertiesNode()
        properties.source = f"{BIT_LAYER}/{index}@1"
        properties.name = f"bit {bit}"
        properties.fill_color = colour
        properties.frame_color = colour
        properties.dither_pattern = 0
        properties.transparent = True
        view.insert_layer(view.end_layers(), properties)


def render(cell, png, window=None, bits=False):
    gds = os.path.join("build/gds", f"{cell}.gds")
    if not os.path.exists(gds):
        raise SystemExit(f"{gds} is missing; run make layout first")
    view = lay.LayoutView()
    view.load_layout(gds, True)
    view.load_layer_props(PROPERTIES)
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.max_hier()
    if bits:
        if cell != "gd_trim":
            raise SystemExit("--bits is for gd_trim only")
        add_bit_overlay(view)

    # keep the aspect of the cell or window, so a tall one is not squeezed
    box = db.DBox(*window) if window else view.active_cellview().cell.dbbox()
    view.zoom_box(box)
    height = max(200, min(1000, round(WIDTH * box.height() / box.width())))
    view.save_image(png, WIDTH, height)
    print(f"wrote {png} ({WIDTH} x {height})")


def main(argv):
    parser = argparse.ArgumentParser(description="layout plot of a drawn cell")
    parser.add_argument("cell")
    parser.add_argument("png")
    parser.add_argument("--window", nargs=4, type=float, metavar=("LEFT", "BOTTOM", "RIGHT", "TOP"))
    parser.add_argument("--bits", action="store_true")
    arguments = parser.parse_args(argv)
    render(arguments.cell, arguments.png, arguments.window, arguments.bits)


if __name__ == "__main__":
    main(sys.argv[1:])
