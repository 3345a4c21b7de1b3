"""$PYTHON_EXE layout/gd_switches.py writes build/gds/gd_switches.gds."""

from drawing import LAYERS, Canvas, Mirror, write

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
    node_middle = (node_low + node_high) / 2
    for pen, node, phases in ((sides[0], "DN", ("S5", "S4")), (sides[1], "DP", ("S3", "S2"))):
        pen.box("metal3", x_pin - 0.5, node_low, x_pin + 0.5, node_high)
        pen.box("metal3", x_pin, node_middle - 0.5, x_edge, node_middle + 0.5)
        pen.label("metal3_label", node, x_edge - 0.2, node_middle)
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
    canvas.no_fill(-x_edge, 0, x_edge, height)
    return canvas


if __name__ == "__main__":
    write(draw_gd_switches())
