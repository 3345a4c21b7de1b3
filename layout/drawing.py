"""Drawing calls that every cell script of layout/ shares.

Lengths are in um. PCell sizes are strings in metres, as in a schematic.
"""

import atexit
import os
import shutil
import sys
import tempfile

import klayout.db as db

KIT = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/python")
if db.Library.library_by_name("SG13_dev") is None:
    # the kit writes and deletes fixed file names in the temporary folder while it loads, so two
    # layout runs side by side break each other unless each has its own folder
    tempfile.tempdir = tempfile.mkdtemp(prefix="gabdiv_pcells_")
    atexit.register(shutil.rmtree, tempfile.tempdir, True)
    sys.path += [KIT, os.path.join(KIT, "pycell4klayout-api/source/python")]
    import sg13g2_pycell_lib  # noqa: F401  registers SG13_dev

LAYERS = {
    "activ": (1, 0), "gatpoly": (5, 0), "cont": (6, 0), "nsd": (7, 0), "psd": (14, 0),
    "metal1": (8, 0), "via1": (19, 0), "metal2": (10, 0), "via2": (29, 0), "metal3": (30, 0),
    "via3": (49, 0), "metal4": (50, 0), "via4": (66, 0), "metal5": (67, 0), "topvia1": (125, 0),
    "topmetal1": (126, 0), "nwell": (31, 0), "thickox": (44, 0), "mim": (36, 0),
    "metal1_label": (8, 25), "metal2_label": (10, 25), "metal3_label": (30, 25),
    "metal4_label": (50, 25), "metal5_label": (67, 25), "topmetal1_label": (126, 25),
    "topvia2": (133, 0), "topmetal2": (134, 0), "polyres": (128, 0),
}

# NoMetFiller keeps the kit's fillers from every metal layer. Magic reads the per-layer nofill
# markers (LAYER/23) as obstructions, which changed the extracted capacitance and cut gate
# contacts, so they are not drawn.
NO_METAL_FILL = (160, 0)


class Shapes:
    """Shapes built from box(); a canvas and a pen draw them alike."""

    def square(self, layer, x, y, size):
        self.box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def vline(self, layer, x, y1, y2, width=0.3):
        self.box(layer, x - width / 2, min(y1, y2) - width / 2, x + width / 2, max(y1, y2) + width / 2)

    def hline(self, layer, y, x1, x2, width=0.3):
        self.box(layer, min(x1, x2) - width / 2, y - width / 2, max(x1, x2) + width / 2, y + width / 2)

    def via1(self, x, y):
        self.square("via1", x, y, 0.19)
        self.square("metal1", x, y, 0.29)
        self.square("metal2", x, y, 0.3)

    def via2(self, x, y):
        self.square("via2", x, y, 0.19)
        self.square("metal2", x, y, 0.3)
        self.square("metal3", x, y, 0.3)

    def via3_4(self, x, y):
        self.square("metal3", x, y, 0.4)
        self.square("via3", x, y, 0.19)
        self.square("metal4", x, y, 0.4)
        self.square("via4", x, y, 0.19)
        self.square("metal5", x, y, 0.4)

    def ring(self, tap, left, bottom, right, top, width=0.6):
        """Tap ring whose outer edge is the box given."""
        sides = [(left, bottom, right, bottom + width), (left, top - width, right, top),
                 (left, bottom, left + width, top), (right - width, bottom, right, top)]
        for side in sides:
            self.box("activ", *side)
            self.box("metal1", *side)
            if tap == "ptap":
                self.box("psd", side[0] - 0.03, side[1] - 0.03, side[2] + 0.03, side[3] + 0.03)
        middle = width / 2
        for x in frange(left + width + 0.3, right - width - 0.3):
            for y in (bottom + middle, top - middle):
                self.square("cont", x, y, 0.16)
        for y in frange(bottom + width + 0.3, top - width - 0.3):
            for x in (left + middle, right - middle):
                self.square("cont", x, y, 0.16)


class Canvas(Shapes):
    """One top cell and the calls that draw into it."""

    def __init__(self, name):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.name = name
        self.top = self.layout.create_cell(name)

    def box(self, layer, left, bottom, right, top):
        shape = db.DBox(min(left, right), min(bottom, top), max(left, right), max(bottom, top))
        self.top.shapes(self.layout.layer(*LAYERS[layer])).insert(shape)

    def label(self, layer, text, x, y):
        self.top.shapes(self.layout.layer(*LAYERS[layer])).insert(db.DText(text, db.DTrans(db.DVector(x, y))))

    def place(self, pcell, parameters, x, y, mirror=False, rotation=0):
        cell = self.layout.create_cell(pcell, "SG13_dev", parameters)
        if cell is None:
            raise SystemExit(f"SG13_dev has no pcell {pcell}")
        trans = db.DTrans(rotation, mirror, db.DVector(x, y))
        self.top.insert(db.DCellInstArray(cell.cell_index(), trans))
        return cell

    def no_fill(self, left, bottom, right, top):
        """Keeps the chip's metal fill out of the box given."""
        shape = db.DBox(min(left, right), min(bottom, top), max(left, right), max(bottom, top))
        self.top.shapes(self.layout.layer(*NO_METAL_FILL)).insert(shape)

    def bbox(self, cell):
        return cell.dbbox()

    def write(self, folder="build/gds"):
        os.makedirs(folder, exist_ok=True)
        path = os.path.join(folder, f"{self.name}.gds")
        self.layout.write(path)
        return path


class Mirror(Shapes):
    """Draws into the canvas, with x mirrored about x = 0 when sign is -1."""

    def __init__(self, canvas, sign=1):
        self.canvas = canvas
        self.sign = sign

    def box(self, layer, left, bottom, right, top):
        self.canvas.box(layer, self.sign * left, bottom, self.sign * right, top)

    def label(self, layer, text, x, y):
        self.canvas.label(layer, text, self.sign * x, y)

    def place(self, pcell, parameters, x, y):
        if self.sign > 0:
            return self.canvas.place(pcell, parameters, x, y)
        return self.canvas.place(pcell, parameters, -x, y, mirror=True, rotation=2)


def frange(start, stop, pitch=0.5):
    count = int((stop - start) / pitch + 1e-9)
    offset = (stop - start - count * pitch) / 2
    return [round(start + offset + k * pitch, 3) for k in range(count + 1)]


def write(canvas):
    print(f"wrote {canvas.write()}")

