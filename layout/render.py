"""$PYTHON_EXE layout/render.py CELL PNG draws build/gds/CELL.gds in the kit's colours."""

import os
import sys

import klayout.lay as lay

PROPERTIES = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
WIDTH = 800


def render(cell, png):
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
    view.zoom_fit()

    # keep the aspect of the cell, so a tall cell is not squeezed
    box = view.active_cellview().cell.dbbox()
    height = max(200, min(1000, round(WIDTH * box.height() / box.width())))
    view.save_image(png, WIDTH, height)
    print(f"wrote {png} ({WIDTH} x {height})")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        raise SystemExit("usage: render.py CELL PNG")
    render(sys.argv[1], sys.argv[2])
