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

# the kit's fillers skip these: the per-layer nofill markers, each with the layers that share its
# plane in Magic's extraction, and NoMetFiller
NO_FILL = {
    (1, 23): ["activ", "gatpoly", "polyres", "cont"],
    (5, 23): ["activ", "gatpoly", "polyres", "cont"],
    (8, 23): ["cont", "metal1", "via1"],
    (10, 23): ["via1", "metal2", "via2"],
    (30, 23): ["via2", "metal3", "via3"],
    (50, 23): ["via3", "metal4", "via4"],
    (67, 23): ["via4", "metal5", "mim", "topvia1"],
    (126, 23): ["mim", "topvia1", "topmetal1", "topvia2"],
    (134, 23): ["topvia2", "topmetal2"],
    (160, 0): [],
}

# the kit allows a GatPoly:nofill shape of at most 400 um a side (GFil.i), so a larger box is cut
# into tiles with gaps too narrow for any GatPoly fill
GATPOLY_NO_FILL = (5, 23)
TILE_MAX = 399.0
TILE_GAP = 0.5


def tiles(box, dbu):
    """The box as a region of tiles of at most TILE_MAX um a side."""
    region = db.Region()
    columns = int(box.width() // (TILE_MAX + TILE_GAP)) + 1
    rows = int(box.height() // (TILE_MAX + TILE_GAP)) + 1
    width = (box.width() - (columns - 1) * TILE_GAP) / columns
    height = (box.height() - (rows - 1) * TILE_GAP) / rows
    for column in range(columns):
        for row in range(rows):
            left = box.left + column * (width + TILE_GAP)
            bottom = box.bottom + row * (height + TILE_GAP)
            region.insert(db.DBox(left, bottom, left + width, bottom + height).to_itype(dbu))
    return region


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
        """Keeps the chip's fill of every layer out of the box given. Call it once the cell is drawn.

        Magic reads a LAYER/23 marker as an obstruction that replaces whatever it covers on its
        plane, so a marker over a gate or a wire would take it out of the extracted netlist. Each
        marker therefore leaves out the shapes already drawn on its plane, where no fill can land.
        """
        shape = db.DBox(min(left, right), min(bottom, top), max(left, right), max(bottom, top))
        for marker, drawn in NO_FILL.items():
            region = db.Region(shape.to_itype(self.layout.dbu))
            if marker == GATPOLY_NO_FILL:
                region = tiles(shape, self.layout.dbu)
            for name in drawn:
                region -= db.Region(self.top.begin_shapes_rec(self.layout.layer(*LAYERS[name])))
            self.top.shapes(self.layout.layer(*marker)).insert(region)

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

