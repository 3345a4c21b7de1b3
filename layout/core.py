"""$PYTHON_EXE layout/core.py [gd_switches] [gd_trim] writes build/gds/CELL.gds, both cells by default.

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
}


class Canvas:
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

    def bbox(self, cell):
        return cell.dbbox()

    def write(self, folder="build/gds"):
        os.makedirs(folder, exist_ok=True)
        path = os.path.join(folder, f"{self.name}.gds")
        self.layout.write(path)
        return path


class Mirror:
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


# gd_switches

RING = 0.6
TRACK = 0.26
LINK = 0.2
SLOT_GAP = 2.5
RING_MARGIN = 1.3

# channel tracks below the pmos row, and the levels of the nmos gate and drain vias
CHANNEL = {"gate_n": -1.5, "gate_p": -2.1, "phase": -2.7}
GATE_VIA = 1.3
DRAIN_VIA = 2.0
DRAIN_JOG = 0.35
# pmos activ above nmos activ: the nmos vias, both rings and the tracks
ROW_PITCH = 8.62

# drive and buffer inverters of one phase, (w, l, ng, column nets, gate net) in um
DRIVE_P = (2, 0.4, 1, ["rail", "gate_p"], "phase")
DRIVE_N = (1, 0.45, 1, ["rail", "gate_p"], "phase")
BUFFER_P = (2, 0.4, 1, ["rail", "gate_n"], "gate_p")
BUFFER_N = (1, 0.45, 1, ["rail", "gate_n"], "gate_p")


class Pen(Mirror):
    """Draws one side of the cell; sign -1 mirrors the DN side about x = 0 into the DP side."""

    def via1(self, x, y):
        self.box("via1", x - 0.095, y - 0.095, x + 0.095, y + 0.095)
        self.box("metal1", x - 0.105, y - 0.155, x + 0.105, y + 0.155)
        self.box("metal2", x - 0.145, y - 0.1, x + 0.145, y + 0.1)

    def via2(self, x, y):
        self.box("via2", x - 0.095, y - 0.095, x + 0.095, y + 0.095)
        self.box("metal2", x - 0.145, y - 0.1, x + 0.145, y + 0.1)
        self.box("metal3", x - 0.1, y - 0.145, x + 0.1, y + 0.145)

    def stack(self, x, y):
        self.via1(x, y)
        self.via2(x, y)
        self.box("metal2", x - 0.2, y - 0.2, x + 0.2, y + 0.2)

    def rail_stack(self, x, y):
        for dx in (-0.205, 0.205):
            self.via1(x + dx, y)
            self.via2(x + dx, y)
        self.box("metal2", x - 0.45, y - 0.25, x + 0.45, y + 0.25)

    def track(self, layer, y, xs, width=TRACK):
        self.box(layer, min(xs) - 0.2, y - width / 2, max(xs) + 0.2, y + width / 2)

    def link(self, x, y0, y1):
        self.box("metal3", x - LINK / 2, min(y0, y1), x + LINK / 2, max(y0, y1))

    def ring(self, tap, left, bottom, right, top):
        """Tap ring whose outer edge is the box given."""
        sides = [(left, bottom, right, bottom + RING), (left, top - RING, right, top),
                 (left, bottom, left + RING, top), (right - RING, bottom, right, top)]
        for side in sides:
            self.box("activ", *side)
            self.box("metal1", *side)
            if tap == "ptap":
                self.box("psd", side[0] - 0.03, side[1] - 0.03, side[2] + 0.03, side[3] + 0.03)
        middle = RING / 2
        for x in frange(left + RING + 0.3, right - RING - 0.3):
            for y in (bottom + middle, top - middle):
                self.box("cont", x - 0.08, y - 0.08, x + 0.08, y + 0.08)
        for y in frange(bottom + RING + 0.3, top - RING - 0.3):
            for x in (left + middle, right - middle):
                self.box("cont", x - 0.08, y - 0.08, x + 0.08, y + 0.08)


def frange(start, stop, pitch=0.5):
    count = int((stop - start) / pitch + 1e-9)
    offset = (stop - start - count * pitch) / 2
    return [round(start + offset + k * pitch, 3) for k in range(count + 1)]


class Device:
    """One sg13_hv PCell, with its columns and gates in the pen's frame."""

    def __init__(self, pen, pcell, spec, x, y):
        w, l, ng, self.nets, self.gate = spec
        cell = pen.place(pcell, {"w": f"{w}u", "l": f"{l}u", "ng": ng}, x, y)
        layout = cell.layout()
        strips = [s.dbox for s in cell.shapes(layout.layer(*LAYERS["metal1"])).each() if s.is_box()]
        polys = [s.dbox for s in cell.shapes(layout.layer(*LAYERS["gatpoly"])).each() if s.is_box()]
        self.columns = sorted(x + b.center().x for b in strips)
        self.gates = sorted((x + b.left, x + b.right) for b in polys)
        if len(self.columns) != ng + 1 or len(self.gates) != ng or len(self.nets) != ng + 1:
            raise SystemExit(f"{pcell} {spec}: unexpected pcell geometry")
        self.left = x
        self.right = self.columns[-1] + 0.15
        self.bottom = y
        self.top = y + w / ng


def spec_height(spec):
    return spec[0] / spec[2] if spec else 0.0


def draw_switch_block(pen, y_base, slots, ends):
    """Driver pair, switch and dummy of one phase, a pmos row over an nmos row, each in its ring.

    The node, other and phase nets leave the block at the x given in ends.
    """
    n_height = max(spec_height(n) for _, _, n in slots)
    p_height = max(spec_height(p) for _, p, _ in slots)
    n_bottom = y_base + RING + 1.8
    n_top = n_bottom + n_height
    p_bottom = n_top + ROW_PITCH
    p_top = p_bottom + p_height
    far = {"p": {"other": p_top + 0.6, "node": p_top + 1.2},
           "n": {"other": n_bottom - 0.6, "node": n_bottom - 1.2}}
    channel = {net: p_bottom + offset for net, offset in CHANNEL.items()}
    points = {net: [] for net in ("phase", "gate_p", "gate_n")}
    far_points = {"p": {"node": [], "other": []}, "n": {"node": [], "other": []}}
    devices = []

    # devices
    for x, p_spec, n_spec in slots:
        if p_spec:
            devices.append(("p", Device(pen, "pmosHV", p_spec, x, p_bottom)))
        if n_spec:
            devices.append(("n", Device(pen, "nmosHV", n_spec, x, n_top - spec_height(n_spec))))
    left = min(d.left for _, d in devices) - RING_MARGIN - RING
    right = max(d.right for _, d in devices) + RING_MARGIN + RING

    # rings, wells and rails
    p_ring = (left, p_bottom + CHANNEL["phase"] - 0.7 - RING, right, p_top + 1.8 + RING)
    n_ring = (left, y_base, right, n_top + 2.6 + RING)
    pen.ring("ntap", *p_ring)
    pen.ring("ptap", *n_ring)
    pen.box("nwell", p_ring[0] - 0.62, p_ring[1] - 0.62, p_ring[2] + 0.62, p_ring[3] + 0.62)
    vdd_rail = p_ring[3] - RING / 2
    vss_rail = n_ring[1] + RING / 2
    for x in ends["vdd"]:
        pen.box("metal1", min(x - 0.5, left), p_ring[3] - RING, max(x + 0.5, right), p_ring[3])
        pen.rail_stack(x, vdd_rail)
    for x in ends["vss"]:
        pen.box("metal1", min(x - 0.5, left), n_ring[1], max(x + 0.5, right), n_ring[1] + RING)
        pen.rail_stack(x, vss_rail)

    for row, device in devices:
        sign = 1 if row == "p" else -1
        edge = device.bottom if row == "p" else device.top

        # gate: poly bar on the channel side and one contact
        for gate_left, gate_right in device.gates:
            pen.box("gatpoly", gate_left, edge, gate_right, edge - sign * 0.81)
        first, last = device.gates[0][0], device.gates[-1][1]
        pen.box("gatpoly", first, edge - sign * 0.45, last, edge - sign * 0.81)
        x_gate = (first + last) / 2
        y_gate = edge - sign * 0.63
        pen.box("cont", x_gate - 0.08, y_gate - 0.08, x_gate + 0.08, y_gate + 0.08)
        if row == "p":
            y_track = channel[device.gate]
            pen.box("metal1", x_gate - 0.08, y_track, x_gate + 0.08, y_gate + 0.13)
            pen.via1(x_gate, y_track)
        else:
            y_via = edge + GATE_VIA
            pen.box("metal1", x_gate - 0.08, y_gate - 0.13, x_gate + 0.08, y_via)
            pen.stack(x_gate, y_via)
            pen.link(x_gate, y_via, channel[device.gate])
            pen.via2(x_gate, channel[device.gate])
        points[device.gate].append(x_gate)

        # columns
        far_edge = device.top if row == "p" else device.bottom
        for x, net in zip(device.columns, device.nets):
            if net == "rail":
                pen.box("metal1", x - 0.08, far_edge, x + 0.08, vdd_rail if row == "p" else vss_rail)
            elif net in ("node", "other"):
                y_track = far[row][net]
                pen.box("metal1", x - 0.08, far_edge, x + 0.08, y_track)
                pen.via1(x, y_track)
                far_points[row][net].append(x)
            elif row == "p":
                y_track = channel[net]
                pen.box("metal1", x - 0.08, edge, x + 0.08, y_track)
                pen.via1(x, y_track)
                points[net].append(x)
            else:
                y_via = edge + DRAIN_VIA
                x_via = x + DRAIN_JOG if x > x_gate else x - DRAIN_JOG
                pen.box("metal1", x - 0.08, edge, x + 0.08, y_via)
                jog = (min(x, x_via) - 0.08, y_via - 0.155, max(x, x_via) + 0.08, y_via + 0.155)
                pen.box("metal1", *jog)
                pen.stack(x_via, y_via)
                pen.link(x_via, y_via, channel[net])
                pen.via2(x_via, channel[net])
                points[net].append(x_via)

    # tracks
    for net in ("gate_n", "gate_p"):
        pen.track("metal2", channel[net], points[net])
    pen.track("metal2", channel["phase"], points["phase"] + [ends["phase"]])
    for row in ("p", "n"):
        for net in ("node", "other"):
            if far_points[row][net]:
                pen.track("metal2", far[row][net], far_points[row][net] + [ends[net]])
                pen.via2(ends[net], far[row][net])

    return {"top": p_ring[3] + 0.62, "far": far, "phase": channel["phase"]}


def slot_width(*specs):
    return max(spec[2] * (spec[1] + 0.38) + 0.3 for spec in specs if spec)


def place_slots(start, rows, step):
    """(x, pmos spec, nmos spec) of each slot, walking from start in the direction of step."""
    slots = []
    x = start
    for p_spec, n_spec in rows:
        width = slot_width(p_spec, n_spec)
        slots.append((x if step > 0 else x - width, p_spec, n_spec))
        x += step * (width + SLOT_GAP)
    return slots


def slots_reach(slots):
    return max(abs(x + slot_width(p, n) / 2) + slot_width(p, n) / 2 for x, p, n in slots)


def draw_gd_switches():
    canvas = Canvas("gd_switches")

    # switches and dummies, (w, l, ng, column nets, gate net)
    s4_p = (12, 0.4, 2, ["other", "node", "other"], "gate_p")
    s4_n = (12, 0.45, 2, ["other", "node", "other"], "gate_n")
    s5_p = (1, 0.4, 1, ["other", "node"], "gate_p")
    s5_n = (5, 0.45, 1, ["other", "node"], "gate_n")
    dummy5_p = (0.5, 0.4, 1, ["node", "node"], "gate_n")
    dummy5_n = (2.5, 0.45, 1, ["node", "node"], "gate_p")
    s1_p = (24, 0.4, 4, ["other", "node", "other", "node", "other"], "gate_p")
    s1_n = (1, 0.45, 1, ["other", "node"], "gate_n")
    dummy1_p = (12, 0.4, 4, ["node"] * 5, "gate_n")
    dummy1_n = (0.5, 0.45, 1, ["node", "node"], "gate_p")
    drivers = [(BUFFER_P, BUFFER_N), (DRIVE_P, DRIVE_N)]

    # the dn side from the axis outwards; s1 left of the axis, its drivers towards the S1 pin
    s4 = place_slots(3.0, [(s4_p, s4_n)] + drivers, 1)
    s5 = place_slots(3.0, [(s5_p, s5_n), (dummy5_p, dummy5_n)] + drivers, 1)
    s1 = place_slots(-1.5, [(s1_p, s1_n)] + drivers, -1) + [(1.5, dummy1_p, dummy1_n)]
    x_vrefh = s1[0][0] - SLOT_GAP / 2
    x_vss = max(slots_reach(s4), slots_reach(s5), slots_reach(s1)) + RING_MARGIN + RING + 2.1
    x_vdd = x_vss + 2.0
    x_pin = x_vdd + 2.0
    x_edge = x_pin + 1.0

    # s5 and s3 at the bottom, s4 and s2 above them; both sides give the same heights
    sides = [Pen(canvas, sign) for sign in (1, -1)]
    ends = {"node": x_pin, "other": 0.0, "phase": x_edge, "vdd": [x_vdd], "vss": [x_vss]}
    for pen in sides:
        bottom = draw_switch_block(pen, 1.0, s5, ends)
        middle = draw_switch_block(pen, bottom["top"] + 1.5, s4, ends)

    # s1 and its dummy at the top
    ends = {"node": 0.0, "other": x_vrefh, "phase": -x_edge, "vdd": [-x_vdd, x_vdd], "vss": [-x_vss, x_vss]}
    top = draw_switch_block(Pen(canvas), middle["top"] + 1.5, s1, ends)
    height = top["top"] + 1.0

    # straps and pins
    node_low = bottom["far"]["n"]["node"] - 0.3
    node_high = middle["far"]["p"]["node"] + 0.3
    for pen, node, phases in ((sides[0], "DN", ("S5", "S4")), (sides[1], "DP", ("S3", "S2"))):
        pen.box("metal3", x_pin - 0.5, node_low, x_pin + 0.5, node_high)
        pen.label("metal3_label", node, x_pin, (node_low + node_high) / 2)
        for x in (x_vdd, x_vss):
            pen.box("metal3", x - 0.5, 0, x + 0.5, height)
        for name, block in zip(phases, (bottom, middle)):
            pen.label("metal2_label", name, x_edge - 0.1, block["phase"])
    canvas.box("metal3", -0.25, middle["far"]["n"]["other"] - 0.3, 0.25, height)
    canvas.box("metal3", -0.25, 0, 0.25, bottom["far"]["p"]["other"] + 0.3)
    canvas.box("metal3", x_vrefh - 0.25, top["far"]["n"]["other"] - 0.3, x_vrefh + 0.25, height)
    canvas.label("metal3_label", "CREF", 0, height - 0.3)
    canvas.label("metal3_label", "VREFH", x_vrefh, height - 0.3)
    canvas.label("metal3_label", "VREFL", 0, 0.3)
    canvas.label("metal2_label", "S1", -x_edge + 0.1, top["phase"])
    canvas.label("metal3_label", "VDD", x_vdd, height - 0.3)
    canvas.label("metal3_label", "VSS", x_vss, height - 0.3)

    # one thick-oxide region over every device and tap
    canvas.box("thickox", -x_edge, 0, x_edge, height)
    return canvas


# gd_trim

TRIM_UNIT = 12.89
TRIM_PITCH_X = 24.0
TRIM_PITCH_Y = 20.0
TRIM_TAB_Y = 2.0
TRIM_LINE_W = 0.2
TRIM_TRACK = 0.6

# bits 5 and 4 by whole columns, the lower bits and the spare in the two centre columns
def trim_bit(column, row):
    if column in (0, 1, 6, 7):
        return 5
    if column in (2, 5):
        return 4
    if row in (0, 1, 6, 7):
        return 3
    if row in (2, 5):
        return 2
    return {(3, 3): 0, (4, 4): "spare"}.get((column, row), 1)


def trim_mim_left(column):
    return -(8 - column) * TRIM_PITCH_X + (TRIM_PITCH_X - TRIM_UNIT) / 2


def trim_mim_bottom(row):
    return row * TRIM_PITCH_Y


def trim_channel(index):
    return -(8 - index) * TRIM_PITCH_X


# lines of the centre channel, left to right
TRIM_CENTRE_BITS = (0, 3, 2, 1)
TRIM_CENTRE_LINES = {bit: trim_channel(4) - 3.6 + 2.4 * place for place, bit in enumerate(TRIM_CENTRE_BITS)}
TRIM_SPARE_LINE = trim_channel(5) - 1.5


def trim_line_of(column, bit):
    if column in (3, 4):
        return TRIM_SPARE_LINE if bit == "spare" else TRIM_CENTRE_LINES[bit]
    if column < 3:
        return trim_channel(column + 1)
    return trim_channel(column) + (1.5 if column == 5 else 0)


# switch area, y of tracks and rows
TRIM_NRING_TOP = -33.0
TRIM_ZONE_A = -34.2
TRIM_N_TOP = -38.0
TRIM_NRING_BOTTOM = -50.0
TRIM_ZONE_B = -50.6
TRIM_PRING_TOP = -57.42
TRIM_P_BOTTOM = -69.0
TRIM_ZONE_C = -69.8
TRIM_PRING_BOTTOM = -74.0
TRIM_RING_X = 206.0
TRIM_FANOUT = (-23.0, -25.4, -27.8)

TRIM_A_TRACKS = ("bottom", "dp", "vss", "series", "enable_bar", "enable")
TRIM_C_TRACKS = ("bottom", "dp", "vdd", "enable_bar", "enable")
TRIM_B_SIGN, TRIM_B_MIDDLE, TRIM_B_ENABLE, TRIM_B_ENABLE_BAR = 6, 7, 8, 9


def trim_a_track(name):
    return TRIM_ZONE_A - TRIM_TRACK * TRIM_A_TRACKS.index(name)


def trim_c_track(name):
    return TRIM_ZONE_C - TRIM_TRACK * TRIM_C_TRACKS.index(name)


def trim_b_track(level):
    return TRIM_ZONE_B - TRIM_TRACK * level


# slices of the DP half, left to right: bit 5, bit 4, then the centre lines in their order
TRIM_SLICE_BITS = (5, 4) + TRIM_CENTRE_BITS
TRIM_BOTTOM_X = 1.9
TRIM_ENABLE_X = 13.8
TRIM_ENABLE_BAR_X = 4.8
TRIM_T6_X = -9.0


def trim_slice_x(place):
    return trim_channel(4) - 56 + 16 * place - TRIM_BOTTOM_X


class TrimHalf(Mirror):
    """Draws into one half; sign -1 mirrors x about the centre line of the array."""

    def vline(self, layer, x, y1, y2, width):
        self.box(layer, x - width / 2, min(y1, y2) - width / 2, x + width / 2, max(y1, y2) + width / 2)

    def hline(self, layer, y, x1, x2, width):
        self.box(layer, min(x1, x2) - width / 2, y - width / 2, max(x1, x2) + width / 2, y + width / 2)

    def square(self, layer, x, y, size):
        self.box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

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

    def gate_to_metal3(self, x, y):
        self.via1(x, y)
        self.square("metal2", x, y, 0.4)
        self.via2(x, y)


def trim_unit(half, column, row):
    """One cap_cmim with its bottom plate tab and via down to its bit line."""
    left, bottom = trim_mim_left(column), trim_mim_bottom(row)
    half.place("cmim", {"w": f"{TRIM_UNIT}u", "l": f"{TRIM_UNIT}u"}, left, bottom)
    bit = trim_bit(column, row)
    x = trim_line_of(column, bit)
    y = bottom + TRIM_TAB_Y
    if x > left:
        half.hline("metal5", y, left + TRIM_UNIT + 0.5, x + 0.2, 0.6)
    else:
        half.hline("metal5", y, x - 0.2, left - 0.5, 0.6)
    half.via3_4(x, y)
    if bit == "spare":
        trim_tie_plates(half, left, bottom, "right")


def trim_tie_plates(half, left, bottom, direction):
    """Top plate to bottom plate through a TopVia1 just outside the MIM, for units on VSS."""
    right, top = left + TRIM_UNIT, bottom + TRIM_UNIT
    middle_x, middle_y = left + TRIM_UNIT / 2, bottom + TRIM_UNIT / 2
    if direction in ("left", "right"):
        edge, sign = (left, -1) if direction == "left" else (right, 1)
        via = edge + sign * 1.3
        half.box("metal5", edge - sign * 0.5, middle_y - 0.6, edge + sign * 1.75, middle_y + 0.6)
        half.box("topmetal1", edge - sign * 0.5, middle_y - 0.85, edge + sign * 1.95, middle_y + 0.85)
        half.square("topvia1", via, middle_y, 0.42)
    else:
        edge, sign = (bottom, -1) if direction == "down" else (top, 1)
        via = edge + sign * 1.3
        half.box("metal5", middle_x - 0.6, edge - sign * 0.5, middle_x + 0.6, edge + sign * 1.75)
        half.box("topmetal1", middle_x - 0.85, edge - sign * 0.5, middle_x + 0.85, edge + sign * 1.95)
        half.square("topvia1", middle_x, via, 0.42)


def trim_array(half):
    # units and their tabs
    for column in range(8):
        for row in range(8):
            trim_unit(half, column, row)

    # dummy ring, both plates on VSS
    for column in range(-1, 8):
        for row in (-1, 8):
            left, bottom = trim_mim_left(column), trim_mim_bottom(row)
            half.place("cmim", {"w": f"{TRIM_UNIT}u", "l": f"{TRIM_UNIT}u"}, left, bottom)
            trim_tie_plates(half, left, bottom, "left" if column < 0 else ("down" if row < 0 else "up"))
    for row in range(8):
        left, bottom = trim_mim_left(-1), trim_mim_bottom(row)
        half.place("cmim", {"w": f"{TRIM_UNIT}u", "l": f"{TRIM_UNIT}u"}, left, bottom)
        trim_tie_plates(half, left, bottom, "left")
    ring_x = trim_mim_left(-1) + TRIM_UNIT / 2
    for row in (-1, 8):
        half.hline("metal5", trim_mim_bottom(row) + TRIM_UNIT / 2, ring_x, 0, 1.0)
    half.vline("metal5", ring_x, trim_mim_bottom(-1) + TRIM_UNIT / 2, trim_mim_bottom(8) + TRIM_UNIT / 2, 1.0)

    # ring to the ptap ring of the switch area
    half.vline("metal5", ring_x, trim_mim_bottom(-1), TRIM_NRING_TOP - 0.25, 1.0)
    half.place("via_stack", {"b_layer": "Metal1", "t_layer": "Metal5", "vn_columns": 2, "vn_rows": 2}, ring_x, TRIM_NRING_TOP - 0.25)

    # row straps to the node bus in the outer channel
    bus = trim_channel(0)
    inner = trim_mim_left(7) + TRIM_UNIT - 0.145
    for row in range(8):
        middle = trim_mim_bottom(row) + TRIM_UNIT / 2
        if row == 4:
            half.hline("topmetal1", middle, bus - 1.5, trim_mim_left(3) + TRIM_UNIT - 0.145, 3.0)
            half.hline("topmetal1", middle, trim_mim_left(5) + 0.145, inner, 3.0)
        else:
            half.hline("topmetal1", middle, bus - 1.5, inner, 3.0)
    link = trim_mim_left(5) + TRIM_UNIT / 2
    half.vline("topmetal1", link, trim_mim_bottom(4) + TRIM_UNIT / 2, trim_mim_bottom(5) + TRIM_UNIT / 2, 3.0)
    half.vline("topmetal1", bus, trim_mim_bottom(7) + TRIM_UNIT / 2 + 1.5, trim_a_track("dp") - 0.9, 3.0)
    half.place("via_stack", {"b_layer": "Metal2", "t_layer": "TopMetal1", "vn_columns": 2, "vn_rows": 2}, bus, trim_a_track("dp"))

    # bit lines, bits 4 and 5 joined above the top row
    channel_y = trim_mim_bottom(7) + TRIM_UNIT + (TRIM_PITCH_Y - TRIM_UNIT) / 2
    top4, top5 = channel_y - 1.2, channel_y + 1.2
    low = trim_mim_bottom(0) + TRIM_TAB_Y
    for index in (1, 2, 6, 7):
        half.vline("metal3", trim_channel(index), top5, low, TRIM_LINE_W)
    half.hline("metal3", top5, trim_channel(1), trim_channel(7), TRIM_LINE_W)
    for x in (trim_channel(3), trim_channel(5) + 1.5):
        half.vline("metal3", x, top4, low, TRIM_LINE_W)
    half.hline("metal3", top4, trim_channel(3), trim_channel(5) + 1.5, TRIM_LINE_W)
    tops = {0: 3, 1: 4, 2: 5, 3: 7}
    for bit, x in TRIM_CENTRE_LINES.items():
        half.vline("metal3", x, trim_mim_bottom(tops[bit]) + TRIM_TAB_Y, low, TRIM_LINE_W)
    spare_ring = trim_mim_bottom(-1) + TRIM_UNIT / 2
    half.vline("metal3", TRIM_SPARE_LINE, trim_mim_bottom(4) + TRIM_TAB_Y, spare_ring, TRIM_LINE_W)
    half.via3_4(TRIM_SPARE_LINE, spare_ring)

    # fan-out without crossings: left movers jog from the leftmost down, right movers from the rightmost down
    sources = {5: trim_channel(1), 4: trim_channel(3), **TRIM_CENTRE_LINES}
    targets = {bit: trim_slice_x(place) + TRIM_BOTTOM_X for place, bit in enumerate(TRIM_SLICE_BITS)}
    left_movers = sorted((bit for bit in sources if targets[bit] < sources[bit]), key=lambda bit: sources[bit])
    right_movers = sorted((bit for bit in sources if targets[bit] >= sources[bit]), key=lambda bit: -sources[bit])
    for movers in (left_movers, right_movers):
        for level, bit in enumerate(movers):
            y = TRIM_FANOUT[level]
            half.vline("metal3", sources[bit], low, y, TRIM_LINE_W)
            half.hline("metal3", y, sources[bit], targets[bit], TRIM_LINE_W)
            half.vline("metal3", targets[bit], y, trim_a_track("bottom"), TRIM_LINE_W)


def trim_device(half, pcell, width, length, column_x, top=None, bottom=None):
    """One-finger HV device, gate at column_x + 0.565: source x, drain x, gate x, gate pad y, active bottom, width."""
    origin = column_x + 0.565 - (0.34 + length / 2)
    y = top - width if top is not None else bottom
    half.place(pcell, {"w": f"{width:g}u", "l": f"{length:g}u", "ng": 1}, origin, y)
    gate_x = column_x + 0.565
    source_x, drain_x = origin + 0.15, origin + length + 0.53
    if top is not None:
        pad = y - 0.7
        half.box("gatpoly", gate_x - length / 2, y - 0.9, gate_x + length / 2, y - 0.18)
        half.box("metal1", column_x + 0.2, y - 0.9, column_x + 0.93, y - 0.5)
    else:
        pad = y + width + 0.7
        half.box("gatpoly", gate_x - length / 2, y + width + 0.18, gate_x + length / 2, y + width + 0.9)
        half.box("metal1", column_x + 0.2, y + width + 0.5, column_x + 0.93, y + width + 0.9)
    half.place("via_stack", {"b_layer": "GatPoly", "t_layer": "Metal1", "vn_columns": 1, "vn_rows": 1}, gate_x, pad)
    half.gate_to_metal3(gate_x, pad)
    return source_x, drain_x, gate_x, pad, y, width


def trim_n_stub(half, x, device, track_y):
    half.box("metal1", x - 0.145, device[4], x + 0.145, track_y + 0.145)
    half.via1(x, track_y)


def trim_p_stub(half, x, device, track_y):
    half.box("metal1", x - 0.145, track_y - 0.145, x + 0.145, device[4] + device[5])
    half.via1(x, track_y)


def trim_slice(half, place):
    bit = TRIM_SLICE_BITS[place]
    left = trim_slice_x(place)
    width = 0.3 * 2 ** bit
    column = [left + 3 * index for index in range(5)]

    # nmos row, tops aligned under zone A
    ground_switch = trim_device(half, "nmosHV", width, 0.45, column[0], top=TRIM_N_TOP)
    gate_n = trim_device(half, "nmosHV", width, 0.45, column[1], top=TRIM_N_TOP)
    nand_a = trim_device(half, "nmosHV", 1, 0.45, column[2], top=TRIM_N_TOP)
    nand_b = trim_device(half, "nmosHV", 1, 0.45, column[3], top=TRIM_N_TOP)
    inv_n = trim_device(half, "nmosHV", 0.5, 0.45, column[4], top=TRIM_N_TOP)

    # pmos row, bottoms aligned over zone C
    gate_p = trim_device(half, "pmosHV", width, 0.4, column[0], bottom=TRIM_P_BOTTOM)
    nand_pa = trim_device(half, "pmosHV", 1, 0.45, column[2], bottom=TRIM_P_BOTTOM)
    nand_pb = trim_device(half, "pmosHV", 1, 0.45, column[3], bottom=TRIM_P_BOTTOM)
    inv_p = trim_device(half, "pmosHV", 1, 0.45, column[4], bottom=TRIM_P_BOTTOM)

    # zone A
    trim_n_stub(half, ground_switch[0], ground_switch, trim_a_track("vss"))
    trim_n_stub(half, ground_switch[1], ground_switch, trim_a_track("bottom"))
    trim_n_stub(half, gate_n[0], gate_n, trim_a_track("bottom"))
    trim_n_stub(half, gate_n[1], gate_n, trim_a_track("dp"))
    trim_n_stub(half, nand_a[0], nand_a, trim_a_track("series"))
    trim_n_stub(half, nand_a[1], nand_a, trim_a_track("enable_bar"))
    trim_n_stub(half, nand_b[0], nand_b, trim_a_track("vss"))
    trim_n_stub(half, nand_b[1], nand_b, trim_a_track("series"))
    trim_n_stub(half, inv_n[0], inv_n, trim_a_track("vss"))
    trim_n_stub(half, inv_n[1], inv_n, trim_a_track("enable"))
    half.hline("metal2", trim_a_track("bottom"), ground_switch[1], gate_n[0], 0.3)
    half.hline("metal2", trim_a_track("series"), nand_a[0], nand_b[1], 0.3)
    half.hline("metal2", trim_a_track("enable_bar"), left + TRIM_ENABLE_BAR_X, nand_a[1], 0.3)
    half.hline("metal2", trim_a_track("enable"), inv_n[1], left + TRIM_ENABLE_X, 0.3)

    # zone C
    trim_p_stub(half, gate_p[0], gate_p, trim_c_track("bottom"))
    trim_p_stub(half, gate_p[1], gate_p, trim_c_track("dp"))
    trim_p_stub(half, nand_pa[0], nand_pa, trim_c_track("vdd"))
    trim_p_stub(half, nand_pa[1], nand_pa, trim_c_track("enable_bar"))
    trim_p_stub(half, nand_pb[0], nand_pb, trim_c_track("vdd"))
    trim_p_stub(half, nand_pb[1], nand_pb, trim_c_track("enable_bar"))
    trim_p_stub(half, inv_p[0], inv_p, trim_c_track("vdd"))
    trim_p_stub(half, inv_p[1], inv_p, trim_c_track("enable"))
    half.hline("metal2", trim_c_track("bottom"), gate_p[0], left + TRIM_BOTTOM_X, 0.3)
    half.hline("metal2", trim_c_track("enable_bar"), left + TRIM_ENABLE_BAR_X, nand_pb[1], 0.3)
    half.hline("metal2", trim_c_track("enable"), inv_p[1], left + TRIM_ENABLE_X, 0.3)

    # verticals from zone A to zone C
    half.vline("metal3", left + TRIM_BOTTOM_X, trim_a_track("bottom"), trim_c_track("bottom"), 0.3)
    half.via2(left + TRIM_BOTTOM_X, trim_a_track("bottom"))
    half.via2(left + TRIM_BOTTOM_X, trim_c_track("bottom"))
    for x, top, bottom, level in ((left + TRIM_ENABLE_BAR_X, trim_a_track("enable_bar"), trim_c_track("enable_bar"), TRIM_B_ENABLE_BAR),
                                  (left + TRIM_ENABLE_X, trim_a_track("enable"), trim_c_track("enable"), TRIM_B_ENABLE)):
        half.vline("metal3", x, top, bottom, 0.3)
        for y in (top, bottom, trim_b_track(level)):
            half.via2(x, y)

    # gates into zone B
    for n_device, p_device, level in ((ground_switch, gate_p, TRIM_B_ENABLE), (nand_a, nand_pa, bit), (nand_b, nand_pb, TRIM_B_SIGN), (inv_n, inv_p, TRIM_B_ENABLE_BAR)):
        half.vline("metal3", n_device[2], n_device[3], p_device[3], 0.3)
        half.via2(n_device[2], trim_b_track(level))
    half.vline("metal3", gate_n[2], gate_n[3], trim_b_track(TRIM_B_ENABLE_BAR), 0.3)
    half.via2(gate_n[2], trim_b_track(TRIM_B_ENABLE_BAR))
    half.hline("metal2", trim_b_track(TRIM_B_ENABLE), ground_switch[2], left + TRIM_ENABLE_X, 0.3)
    half.hline("metal2", trim_b_track(TRIM_B_ENABLE_BAR), gate_n[2], inv_n[2], 0.3)
    return nand_a[2], nand_b[2]


def trim_switches(half):
    gates = [trim_slice(half, place) for place in range(6)]
    last = trim_slice_x(5) + 14.1

    # trim inputs and sign, joined to the other half at the centre line
    for place, (t_gate, _) in enumerate(gates):
        half.hline("metal2", trim_b_track(TRIM_SLICE_BITS[place]), t_gate, 0, 0.3)
    half.hline("metal2", trim_b_track(TRIM_B_SIGN), gates[0][1], -3.5, 0.3)

    # node and supply rails
    bus, link = trim_channel(0), trim_channel(0) + 6
    half.hline("metal2", trim_a_track("dp"), bus, last, 0.3)
    half.hline("metal2", trim_c_track("dp"), link, last, 0.3)
    half.vline("metal3", link, trim_a_track("dp"), trim_c_track("dp"), 0.3)
    half.via2(link, trim_a_track("dp"))
    half.via2(link, trim_c_track("dp"))
    tie = -178.0
    half.hline("metal2", trim_a_track("vss"), tie, 0, 0.3)
    half.hline("metal2", trim_c_track("vdd"), tie, 0, 0.3)
    half.box("metal1", tie - 0.145, trim_a_track("vss"), tie + 0.145, TRIM_NRING_TOP - 0.25)
    half.via1(tie, trim_a_track("vss"))
    half.box("metal1", tie - 0.145, TRIM_PRING_BOTTOM + 0.25, tie + 0.145, trim_c_track("vdd"))
    half.via1(tie, trim_c_track("vdd"))


def trim_tap_ring(canvas, bottom, top, tap):
    """A tap ring of 0.5 um Activ with contacts every 1 um, over the whole width."""
    sides = [(-TRIM_RING_X, top - 0.5, TRIM_RING_X, top), (-TRIM_RING_X, bottom, TRIM_RING_X, bottom + 0.5),
             (-TRIM_RING_X, bottom, -TRIM_RING_X + 0.5, top), (TRIM_RING_X - 0.5, bottom, TRIM_RING_X, top)]
    for left, low, right, high in sides:
        canvas.box("activ", left, low, right, high)
        canvas.box("metal1", left, low, right, high)
        if tap == "p":
            canvas.box("psd", left - 0.18, low - 0.18, right + 0.18, high + 0.18)
        if right - left > high - low:
            points = [(x, (low + high) / 2) for x in range(int(left) + 1, int(right))]
        else:
            points = [((left + right) / 2, y + 0.5) for y in range(int(low) + 1, int(high) - 1)]
        for x, y in points:
            canvas.box("cont", x - 0.08, y - 0.08, x + 0.08, y + 0.08)


def trim_sign_buffer(canvas):
    """Sign buffer, T6 to sign_bar for the DP half and sign_bar to sign_buffered for the DN half."""
    half = TrimHalf(canvas, 1)
    sign_n = trim_device(half, "nmosHV", 0.5, 0.45, -6.0, top=TRIM_N_TOP)
    buffer_n = trim_device(half, "nmosHV", 0.5, 0.45, 3.0, top=TRIM_N_TOP)
    sign_p = trim_device(half, "pmosHV", 1, 0.45, -6.0, bottom=TRIM_P_BOTTOM)
    buffer_p = trim_device(half, "pmosHV", 1, 0.45, 3.0, bottom=TRIM_P_BOTTOM)
    sign_bar_x, sign_buffered_x = -3.5, 5.5

    trim_n_stub(half, sign_n[0], sign_n, trim_a_track("vss"))
    trim_n_stub(half, sign_n[1], sign_n, trim_a_track("series"))
    trim_n_stub(half, buffer_n[0], buffer_n, trim_a_track("vss"))
    trim_n_stub(half, buffer_n[1], buffer_n, trim_a_track("enable"))
    half.hline("metal2", trim_a_track("series"), sign_n[1], sign_bar_x, 0.3)
    half.hline("metal2", trim_a_track("enable"), buffer_n[1], sign_buffered_x, 0.3)
    trim_p_stub(half, sign_p[0], sign_p, trim_c_track("vdd"))
    trim_p_stub(half, sign_p[1], sign_p, trim_c_track("enable_bar"))
    trim_p_stub(half, buffer_p[0], buffer_p, trim_c_track("vdd"))
    trim_p_stub(half, buffer_p[1], buffer_p, trim_c_track("enable"))
    half.hline("metal2", trim_c_track("enable_bar"), sign_p[1], sign_bar_x, 0.3)
    half.hline("metal2", trim_c_track("enable"), buffer_p[1], sign_buffered_x, 0.3)

    for x, top, bottom, levels in ((sign_bar_x, trim_a_track("series"), trim_c_track("enable_bar"), (TRIM_B_SIGN, TRIM_B_MIDDLE)),
                                   (sign_buffered_x, trim_a_track("enable"), trim_c_track("enable"), (TRIM_B_SIGN,))):
        half.vline("metal3", x, top, bottom, 0.3)
        for y in (top, bottom) + tuple(trim_b_track(level) for level in levels):
            half.via2(x, y)
    for n_device, p_device in ((sign_n, sign_p), (buffer_n, buffer_p)):
        half.vline("metal3", n_device[2], n_device[3], p_device[3], 0.3)
        half.via2(n_device[2], trim_b_track(TRIM_B_MIDDLE))
    half.hline("metal2", trim_b_track(TRIM_B_MIDDLE), TRIM_T6_X, sign_n[2], 0.3)
    half.hline("metal2", trim_b_track(TRIM_B_MIDDLE), sign_bar_x, buffer_n[2], 0.3)


def draw_gd_trim():
    canvas = Canvas("gd_trim")
    for side in (1, -1):
        half = TrimHalf(canvas, side)
        trim_array(half)
        trim_switches(half)
    trim_sign_buffer(canvas)

    # wells, taps and thick oxide over the whole switch area
    trim_tap_ring(canvas, TRIM_NRING_BOTTOM, TRIM_NRING_TOP, "p")
    trim_tap_ring(canvas, TRIM_PRING_BOTTOM, TRIM_PRING_TOP, "n")
    canvas.box("nwell", -TRIM_RING_X - 0.62, TRIM_PRING_BOTTOM - 0.62, TRIM_RING_X + 0.62, TRIM_PRING_TOP + 0.62)
    canvas.box("thickox", -TRIM_RING_X - 1.5, TRIM_PRING_BOTTOM - 1.5, TRIM_RING_X + 1.5, TRIM_NRING_TOP + 1.0)

    # ports
    canvas.label("topmetal1_label", "DP", trim_channel(0), -25.0)
    canvas.label("topmetal1_label", "DN", -trim_channel(0), -25.0)
    canvas.label("metal2_label", "VSS", -170.0, trim_a_track("vss"))
    canvas.label("metal2_label", "VDD", -170.0, trim_c_track("vdd"))
    for bit in range(6):
        canvas.label("metal2_label", f"T{bit}", 0.0, trim_b_track(bit))
    canvas.label("metal2_label", "T6", TRIM_T6_X, trim_b_track(TRIM_B_MIDDLE))
    return canvas


CELLS = {"gd_switches": draw_gd_switches, "gd_trim": draw_gd_trim}


def main(argv):
    names = argv or list(CELLS)
    for name in names:
        if name not in CELLS:
            raise SystemExit(f"unknown cell {name}; the script draws {', '.join(CELLS)}")
        path = CELLS[name]().write()
        print(f"wrote {path}")


if __name__ == "__main__":
    main(sys.argv[1:])
