"""$PYTHON_EXE layout/gd_bias.py writes build/gds/gd_bias.gds."""

from drawing import LAYERS, Canvas, write

RING = 0.6
RING_MARGIN = 1.3
TRACK = 0.26
PAD = 0.32
METAL2_PAD = 0.4

# nmos row of 4/2 um units in common centroid about xm1, (drain, source) of each role
UNIT_W, UNIT_L = 4, 2
UNIT_PITCH = 3.5
ROW = ["dummy", "sense", "xm2", "mon", "xm2", "mop", "xm1", "mop", "xm2", "mon", "xm2", "sense", "dummy"]
ROLE_NETS = {"dummy": ("vss", "vss"), "sense": ("su", "vss"), "xm2": ("pg", "nr"), "mon": ("ibn", "vss"),
             "mop": ("ibp", "vss"), "xm1": ("ng", "vss")}
N_TRACKS = {"su": 4.8, "ibn": 5.4, "ibp": 6.0, "pg": 6.6, "nr": 7.2}
GATE_LINE = -0.63

# pmos mirror, abba in one four-finger device, and the start-up pull-up beside it
MIRROR = (8, 2, 4)
MIRROR_NETS = ["pg", "vdd", "ng", "vdd", "pg"]
PULL_UP = (0.3, 40, 1)
START = (0.3, 1, 1)

# power-down devices left of both rows, x of each device's origin
INVERTER_N = (0.3, 0.45, 1)
INVERTER_P = (0.3, 0.4, 1)
SWITCH = (0.3, 1, 1)
X_INVERTER, X_SU_SWITCH, X_NG_SWITCH, X_PG_SWITCH = -7.1, -5.0, -2.4, -4.2
BAR_OFFSET = 0.73

# rppd segments, a dummy at each end
SEGMENT_W = 0.5
SEGMENTS = [11.7] * 6
SEGMENT_PITCH = 1.4
DUMMY_SEGMENT = 11.7

# metal3 columns between the rows and down to the pins
X_IBN, X_IBP, X_NG, X_PG, X_SU, X_VSS_PIN, X_VDD_PIN = 15.0, 19.0, 22.34, 25.0, 27.0, 10.0, 30.0


class Pen(Canvas):

    def via1(self, x, y):
        self.square("via1", x, y, 0.19)
        self.square("metal1", x, y, PAD)
        self.square("metal2", x, y, METAL2_PAD)

    def via2(self, x, y):
        self.square("via2", x, y, 0.19)
        self.square("metal2", x, y, METAL2_PAD)
        self.square("metal3", x, y, PAD)

    def stack(self, x, y):
        self.via1(x, y)
        self.via2(x, y)

    def vline(self, layer, x, y0, y1, width=0.16):
        self.box(layer, x - width / 2, y0, x + width / 2, y1)

    def track(self, y, xs):
        self.box("metal2", min(xs) - 0.2, y - TRACK / 2, max(xs) + 0.2, y + TRACK / 2)

    def contact(self, x, y):
        self.square("cont", x, y, 0.16)
        self.square("metal1", x, y, PAD)

    def mos(self, pcell, size, x, y):
        """Places a device and gives its source and drain columns and its gates."""
        w, l, ng = size
        cell = self.place(pcell, {"w": f"{w}u", "l": f"{l}u", "ng": ng}, x, y)
        layout = cell.layout()
        strips = [s.dbox for s in cell.shapes(layout.layer(*LAYERS["metal1"])).each() if s.is_box()]
        polys = [s.dbox for s in cell.shapes(layout.layer(*LAYERS["gatpoly"])).each() if s.is_box()]
        columns = sorted(x + b.center().x for b in strips)
        gates = sorted((x + b.left, x + b.right) for b in polys)
        if len(columns) != ng + 1 or len(gates) != ng:
            raise SystemExit(f"{pcell} {size}: unexpected pcell geometry")
        return columns, gates


def draw_nmos_row(pen, rail_y, gate_line_from):
    """The matched row, the start-up switch beside it, and their tracks; gives the x of each net's via."""
    vias = {net: [] for net in N_TRACKS}
    gate_vias = [gate_line_from]
    for index, role in enumerate(ROW):
        x = index * UNIT_PITCH
        columns, gates = pen.mos("nmosHV", (UNIT_W, UNIT_L, 1), x, 0)
        drain, source = ROLE_NETS[role]
        nets = [drain, source] if index < len(ROW) // 2 else [source, drain]

        # gate: the poly goes down to one contact
        (gate_left, gate_right), = gates
        x_gate = (gate_left + gate_right) / 2
        pen.box("gatpoly", gate_left, 0, gate_right, GATE_LINE - 0.18)
        pen.contact(x_gate, GATE_LINE)
        if role == "dummy":
            pen.vline("metal1", x_gate, rail_y, GATE_LINE)
        else:
            pen.via1(x_gate, GATE_LINE)
            gate_vias.append(x_gate)

        # columns
        for x_column, net in zip(columns, nets):
            if net == "vss":
                pen.vline("metal1", x_column, rail_y, UNIT_W)
            elif net == "ng":
                pen.vline("metal1", x_column, GATE_LINE, UNIT_W)
                pen.via1(x_column, GATE_LINE)
                gate_vias.append(x_column)
            else:
                pen.vline("metal1", x_column, 0, N_TRACKS[net])
                pen.via1(x_column, N_TRACKS[net])
                vias[net].append(x_column)
    pen.track(GATE_LINE, gate_vias)

    # start-up switch, level with the top of the row; its gate reaches the su track on metal2
    x_start = len(ROW) * UNIT_PITCH - UNIT_PITCH + UNIT_L + 0.68 + 2.0
    y_start = UNIT_W - START[0]
    (source, drain), ((gate_left, gate_right),) = pen.mos("nmosHV", START, x_start, y_start)
    x_gate = (gate_left + gate_right) / 2
    y_gate = y_start + GATE_LINE
    pen.box("gatpoly", gate_left, y_start, gate_right, y_gate - 0.18)
    pen.contact(x_gate, y_gate)
    pen.via1(x_gate, y_gate)
    pen.vline("metal2", x_gate, y_gate, N_TRACKS["su"], 0.26)
    vias["su"].append(x_gate)
    pen.vline("metal1", source, rail_y, UNIT_W)
    pen.vline("metal1", drain, y_start, N_TRACKS["pg"])
    pen.via1(drain, N_TRACKS["pg"])
    vias["pg"].append(drain)
    return vias, drain + 0.15


def draw_pmos_row(pen, y, tracks, rail_y):
    """Mirror and pull-up on one row, columns down to the tracks below them; gives the x of each net's via."""
    vias = {net: [] for net in tracks}
    y_gate = y + GATE_LINE

    # mirror: gates on a poly bar, whose contact joins the outer pg column
    columns, gates = pen.mos("pmosHV", MIRROR, 0, y)
    for gate_left, gate_right in gates:
        pen.box("gatpoly", gate_left, y, gate_right, y_gate - 0.18)
    pen.box("gatpoly", gates[0][0], y - 0.45, gates[-1][1], y_gate - 0.18)
    x_gate = sum(gates[0]) / 2
    pen.contact(x_gate, y_gate)
    pen.box("metal1", columns[0] - 0.08, y_gate - PAD / 2, x_gate, y_gate + PAD / 2)
    for x_column, net in zip(columns, MIRROR_NETS):
        if net == "vdd":
            pen.vline("metal1", x_column, y, rail_y)
        else:
            pen.vline("metal1", x_column, tracks[net], y)
            pen.via1(x_column, tracks[net])
            vias[net].append(x_column)

    # pull-up: source to the rail, drain to su, gate to the enb track through a poly tab
    x_pull_up = columns[-1] + 2.35
    (source, drain), ((gate_left, _),) = pen.mos("pmosHV", PULL_UP, x_pull_up, y)
    x_gate = gate_left + 0.5
    pen.box("gatpoly", gate_left, y, gate_left + 1.0, y_gate - 0.18)
    pen.contact(x_gate, y_gate)
    pen.vline("metal1", x_gate, tracks["enb"], y_gate)
    pen.via1(x_gate, tracks["enb"])
    vias["enb"].append(x_gate)
    pen.vline("metal1", source, y, rail_y)
    pen.vline("metal1", drain, tracks["su"], y + PULL_UP[0])
    pen.via1(drain, tracks["su"])
    vias["su"].append(drain)
    return vias, drain + 0.15


def draw_power_down(pen, n_vss, p_row, p_tracks, p_vdd):
    """Inverter and the three switches left of both rows; gives the x of each net's via, EN's column and enb's contact."""
    vias = {"ng": [], "su": [], "pg": [], "enb": []}

    # inverter nmos: EN's poly tab runs under the drain to one contact, the drain rises to the enb bar
    y_en = GATE_LINE
    y_bar = SWITCH[0] + BAR_OFFSET
    (source, drain), ((gate_left, gate_right),) = pen.mos("nmosHV", INVERTER_N, X_INVERTER, 0)
    x_en = drain
    pen.box("gatpoly", gate_left, 0, gate_right, y_en - 0.18)
    pen.box("gatpoly", gate_left, y_en - 0.18, x_en + 0.15, -0.45)
    pen.contact(x_en, y_en)
    pen.stack(x_en, y_en)
    pen.vline("metal1", source, n_vss, INVERTER_N[0])
    pen.vline("metal1", drain, 0, y_bar)
    pen.contact(drain, y_bar)

    # su and ng switches: sources to the rail, gates on the enb bar
    for x, net in ((X_SU_SWITCH, "su"), (X_NG_SWITCH, "ng")):
        (source, drain), ((gate_left, gate_right),) = pen.mos("nmosHV", SWITCH, x, 0)
        pen.box("gatpoly", gate_left, SWITCH[0], gate_right, y_bar)
        pen.vline("metal1", source, n_vss, SWITCH[0])
        y_via = N_TRACKS["su"] if net == "su" else GATE_LINE
        pen.vline("metal1", drain, y_via, 0 if net == "su" else SWITCH[0])
        pen.via1(drain, y_via)
        vias[net].append(drain)
    x_enb = drain
    pen.box("gatpoly", x_en - 0.15, y_bar - 0.18, x_enb + 0.15, y_bar + 0.18)
    pen.contact(x_enb, y_bar)
    pen.stack(x_enb, y_bar)

    # pmos inverter and pg switch: sources to the rail, gates on one poly bar whose contact takes EN
    y_gate = p_row + GATE_LINE
    for x, size, net in ((x_en - 0.15, INVERTER_P, "enb"), (X_PG_SWITCH, SWITCH, "pg")):
        (source, drain), ((gate_left, gate_right),) = pen.mos("pmosHV", size, x, p_row)
        pen.box("gatpoly", gate_left, p_row, gate_right, y_gate - 0.18)
        pen.vline("metal1", source, p_row, p_vdd)
        pen.vline("metal1", drain, p_tracks[net], p_row + size[0])
        pen.via1(drain, p_tracks[net])
        vias[net].append(drain)
    pen.box("gatpoly", x_en - 0.15, y_gate - 0.18, gate_right, y_gate + 0.18)
    pen.contact(x_en, y_gate)
    pen.stack(x_en, y_gate)
    return vias, x_en, (x_enb, y_bar)


def draw_resistor(pen, left, rail_bottom, rail_top):
    """Six segments in series between nr and VSS, a dummy segment on VSS at each end; gives nr's head."""
    lengths = [DUMMY_SEGMENT] + SEGMENTS + [DUMMY_SEGMENT]
    heads = []
    for k, length in enumerate(lengths):
        x = left + k * SEGMENT_PITCH
        pen.place("rppd", {"w": f"{SEGMENT_W}u", "l": f"{length}u", "b": 0}, x, 0)
        heads.append(((x + SEGMENT_W / 2, -0.28), (x + SEGMENT_W / 2, length + 0.28)))

    def join(a, b, end):
        """Metal1 between two heads at the same end, turning past the longer segment."""
        level = min(a[1], b[1]) if end == 0 else max(a[1], b[1])
        for x, y in (a, b):
            pen.box("metal1", x - 0.23, min(y, level) - 0.15, x + 0.23, max(y, level) + 0.15)
        pen.box("metal1", a[0] - 0.23, level - 0.15, b[0] + 0.23, level + 0.15)

    # series chain: nr on the top of segment 1, VSS on the top of segment 6
    for k in range(1, 6):
        end = 0 if k % 2 else 1
        join(heads[k][end], heads[k + 1][end], end)
    for k in (0, 6, 7):
        pen.box("metal1", heads[k][1][0] - 0.08, heads[k][1][1], heads[k][1][0] + 0.08, rail_top)
    for k in (0, 7):
        pen.box("metal1", heads[k][0][0] - 0.08, rail_bottom, heads[k][0][0] + 0.08, heads[k][0][1])
    return heads[1][1], left + len(lengths) * SEGMENT_PITCH


def draw_gd_bias():
    pen = Pen("gd_bias")

    # nmos ring: the row, its gate line below and its tracks above
    n_bottom = GATE_LINE - 1.17 - RING
    n_top = N_TRACKS["nr"] + 0.7 + RING
    n_vss = n_bottom + RING / 2

    # pmos ring above it, in its own n-well, tracks below the devices
    p_bottom = n_top + 1.0 + 0.62
    p_tracks = {"pg": p_bottom + RING + 0.7}
    for net in ("ng", "su", "enb"):
        p_tracks[net] = p_tracks[list(p_tracks)[-1]] + 0.6
    p_row = p_tracks["enb"] + 1.5
    p_top = p_row + MIRROR[0] / MIRROR[2] + 1.8 + RING
    p_vdd = p_top - RING / 2

    # power-down devices in both rings, left of the rows
    pd_vias, x_en, (x_enb, y_enb) = draw_power_down(pen, n_vss, p_row, p_tracks, p_vdd)
    n_vias, n_right = draw_nmos_row(pen, n_vss, pd_vias["ng"][0])
    p_vias, p_right = draw_pmos_row(pen, p_row, p_tracks, p_vdd)
    n_vias["su"] += pd_vias["su"]
    for net in ("pg", "enb"):
        p_vias[net] += pd_vias[net]

    left = X_INVERTER - RING_MARGIN - RING
    right = max(n_right, p_right) + RING_MARGIN + RING
    pen.ring("ptap", left, n_bottom, right, n_top)
    pen.ring("ntap", left, p_bottom, right, p_top)
    pen.box("nwell", left - 0.62, p_bottom - 0.62, right + 0.62, p_top + 0.62)
    pen.box("thickox", left - 0.62, n_bottom - 0.3, right + 0.62, p_top + 0.62)

    # resistor in its own ring, clear of the thick oxide
    r_left = right + 0.62 + 1.5
    r_top = max(SEGMENTS + [DUMMY_SEGMENT]) + 0.61 + 1.2 + RING
    nr_head, r_right = draw_resistor(pen, r_left + RING + RING_MARGIN, n_vss, r_top - RING / 2)
    r_right += RING_MARGIN - SEGMENT_PITCH + SEGMENT_W + RING
    pen.ring("ptap", r_left, n_bottom, r_right, r_top)
    pen.box("metal1", right, n_bottom, r_left, n_bottom + RING)

    # links between the rows on metal3
    for net, x, y in (("ng", X_NG, GATE_LINE), ("pg", X_PG, N_TRACKS["pg"]), ("su", X_SU, N_TRACKS["su"]),
                      ("enb", x_enb, y_enb)):
        if net != "enb":
            pen.via2(x, y)
        if net in n_vias:
            n_vias[net].append(x)
        pen.via2(x, p_tracks[net])
        p_vias[net].append(x)
        pen.vline("metal3", x, y - 0.145, p_tracks[net] + 0.145, 0.2)

    # tracks; nr runs over to the head of segment 1
    n_vias["nr"].append(nr_head[0])
    pen.vline("metal2", nr_head[0], N_TRACKS["nr"], nr_head[1], 0.26)
    pen.via1(*nr_head)
    for net, xs in n_vias.items():
        pen.track(N_TRACKS[net], xs)
    for net, xs in p_vias.items():
        pen.track(p_tracks[net], xs)

    # pins on metal3, reaching the bottom and top edges of the drawn cell
    edge = pen.top.dbbox()
    for name, x in (("IBN", X_IBN), ("IBP", X_IBP)):
        y = N_TRACKS[name.lower()]
        pen.via2(x, y)
        pen.vline("metal3", x, edge.bottom, y + 0.145, 0.4)
        pen.label("metal3_label", name, x, edge.bottom + 0.2)
    pen.vline("metal3", x_en, edge.bottom, GATE_LINE, 0.4)
    pen.vline("metal3", x_en, GATE_LINE, p_row + GATE_LINE + 0.145, 0.2)
    pen.label("metal3_label", "EN", x_en, edge.bottom + 0.2)
    pen.stack(X_VSS_PIN, n_vss)
    pen.box("metal3", X_VSS_PIN - 0.4, edge.bottom, X_VSS_PIN + 0.4, n_vss + 0.16)
    pen.label("metal3_label", "VSS", X_VSS_PIN, edge.bottom + 0.2)
    pen.stack(X_VDD_PIN, p_vdd)
    pen.box("metal3", X_VDD_PIN - 0.4, p_vdd - 0.16, X_VDD_PIN + 0.4, edge.top)
    pen.label("metal3_label", "VDD", X_VDD_PIN, edge.top - 0.2)

    # no fill over the matched rows and the resistor
    mirror_right = MIRROR[2] * (MIRROR[1] + 0.38) + 0.3
    pen.no_fill(left + RING, n_bottom + RING, right - RING, n_top - RING)
    pen.no_fill(-0.5, p_row - 1.0, mirror_right + 0.5, p_row + MIRROR[0] / MIRROR[2] + 0.5)
    pen.no_fill(r_left + RING, n_bottom + RING, r_right - RING, r_top - RING)
    return pen


if __name__ == "__main__":
    write(draw_gd_bias())
