"""$PYTHON_EXE layout/gd_buf.py writes build/gds/gd_buf.gds."""

from drawing import Canvas, Mirror, write

RING = 0.6
TRACK = 0.26
TRACK_PITCH = 0.6
FINGER_GAP = 0.6
SPINE_PITCH = 0.8
ROW_GAP = {"same": 1.0, "well": 3.0}

# nets that leave their row run on a metal3 spine each, left of the rows; pins end at an edge
SPINES = ["VSS", "VDD", "IB", "INP", "INN", "OUT", "tail", "vbn", "vcn", "vcp", "mir", "f1", "f2"]
PINS_TOP = ["VDD", "IB", "INP", "INN"]
PINS_BOTTOM = ["VSS", "OUT", "EN"]

# EN and enb run on short spines in line with INP and INN, below the input pair where those end
LOCAL_SPINES = {"EN": "INP", "enb": "INN"}


def finger(w, l, source, gate, drain):
    return {"w": w, "l": l, "nets": (source, drain), "gate": gate}


def dummy(w, l, rail):
    return finger(w, l, rail, rail, rail)


# rows from the bottom up: (pcell, ring tap, rail net, fingers)
def sink_row():
    unit = {"n5": ("vbn", "f1"), "n6": ("vbn", "f2"), "nb": ("vbn", "vbn"), "nbp": ("vbn", "vcp")}
    # xmn5 and xmn6 share their centroid; xmnb and xmnbp fill the two remaining places
    order = ["n5", "n6", "nb", "n6", "nbp", "n5", "n5", "n6"]
    sinks = [finger(3, 4, "VSS", *unit[name]) for name in order]
    return ("nmosHV", "ptap", "VSS",
            [finger(0.5, 3, "VSS", "vcn", "vcn"), finger(4, 1, "f1", "vcn", "mir"), dummy(3, 4, "VSS")]
            + sinks + [dummy(3, 4, "VSS"), finger(4, 1, "f2", "vcn", "OUT")])


def pair_row():
    # abba repeated: both devices have their centroid at the middle of the row
    pattern = "ABBA" * 5
    pair = [finger(10, 0.5, "tail", "INP", "f1") if side == "A" else finger(10, 0.5, "tail", "INN", "f2")
            for side in pattern]
    return ("pmosHV", "ntap", "tail", [dummy(10, 0.5, "tail")] + pair + [dummy(10, 0.5, "tail")])


def source_row():
    tail = finger(10, 2, "VDD", "IB", "tail")
    units = [tail, finger(10, 2, "VDD", "IB", "vbn"), tail, finger(10, 2, "VDD", "IB", "IB"), tail,
             finger(10, 2, "VDD", "IB", "vcn"), tail]
    return ("pmosHV", "ntap", "VDD", [dummy(10, 2, "VDD")] + units + [dummy(10, 2, "VDD")])


def mirror_row():
    return ("pmosHV", "ntap", "VDD", [
        finger(0.5, 2, "VDD", "vcp", "vcp"),
        finger(10, 1, "a1", "vcp", "mir"),
        finger(2, 4, "VDD", "mir", "a1"),
        finger(2, 4, "VDD", "mir", "a2"),
        finger(10, 1, "a2", "vcp", "OUT"),
    ])


def power_down_rows():
    # xmpdout first, beside the out spine
    nmos = ("nmosHV", "ptap", "VSS", [finger(0.3, 1, "VSS", "enb", "OUT"), finger(0.3, 0.45, "VSS", "EN", "enb")])
    pmos = ("pmosHV", "ntap", "VDD", [finger(0.3, 0.4, "VDD", "EN", "enb"), finger(0.3, 1, "VDD", "EN", "IB")])
    return nmos, pmos


class Pen(Mirror):
    def via1(self, x, y):
        self.box("via1", x - 0.095, y - 0.095, x + 0.095, y + 0.095)
        self.box("metal1", x - 0.105, y - 0.155, x + 0.105, y + 0.155)
        self.box("metal2", x - 0.155, y - 0.13, x + 0.155, y + 0.13)

    def via2(self, x, y):
        self.box("via2", x - 0.095, y - 0.095, x + 0.095, y + 0.095)
        self.box("metal2", x - 0.155, y - 0.13, x + 0.155, y + 0.13)
        self.box("metal3", x - 0.1, y - 0.155, x + 0.1, y + 0.155)


def draw_row(pen, row, x0, y_base, spines, reach):
    """One row of single-finger devices in a tap ring; returns the ring's outer box.

    Source and drain columns rise to the metal2 tracks above the row, gates fall to the tracks
    below it, and every track of a spine net runs left to its spine.
    """
    pcell, tap, rail, fingers = row
    above = []
    below = []
    for f in fingers:
        for net in f["nets"]:
            if net != rail and net not in above:
                above.append(net)
        if f["gate"] != rail and f["gate"] not in below:
            below.append(f["gate"])
    tall = max(f["w"] for f in fingers)
    y_device = y_base + RING + 0.9 + TRACK_PITCH * len(below) + 0.9
    y_gate_track = {net: y_device - 1.3 - TRACK_PITCH * k for k, net in enumerate(below)}
    y_track = {net: y_device + tall + 0.9 + TRACK_PITCH * k for k, net in enumerate(above)}
    top = y_device + tall + 0.9 + TRACK_PITCH * len(above) + 0.4 + RING
    rail_top = top - RING / 2
    rail_bottom = y_base + RING / 2
    points = {}

    x = x0 + RING + 1.0
    for f in fingers:
        w, l = f["w"], f["l"]
        pen.place(pcell, {"w": f"{w}u", "l": f"{l}u", "ng": 1}, x, y_device)
        columns = (x + 0.15, x + l + 0.53)

        # gate: poly below the activ, one contact
        pen.box("gatpoly", x + 0.34, y_device - 0.81, x + 0.34 + l, y_device)
        x_gate = x + 0.34 + l / 2
        y_cont = y_device - 0.63
        pen.box("cont", x_gate - 0.08, y_cont - 0.08, x_gate + 0.08, y_cont + 0.08)
        pen.box("metal1", x_gate - 0.105, y_cont - 0.13, x_gate + 0.105, y_cont + 0.13)
        if f["gate"] == rail:
            pen.box("metal1", x_gate - 0.08, rail_bottom, x_gate + 0.08, y_cont)
        else:
            y = y_gate_track[f["gate"]]
            pen.box("metal1", x_gate - 0.08, y, x_gate + 0.08, y_cont)
            pen.via1(x_gate, y)
            points.setdefault(("gate", f["gate"]), []).append(x_gate)

        # source and drain columns
        for column, net in zip(columns, f["nets"]):
            if net == rail:
                pen.box("metal1", column - 0.08, y_device + w, column + 0.08, rail_top)
            else:
                y = y_track[net]
                pen.box("metal1", column - 0.08, y_device + w, column + 0.08, y)
                pen.via1(column, y)
                points.setdefault(("column", net), []).append(column)
        x += l + 0.68 + FINGER_GAP
    right = x - FINGER_GAP + 1.0 + RING
    if pcell == "pmosHV":
        # one implant over the row, so the gaps between fingers leave no pSD notch
        pen.box("psd", x0 + RING + 1.0 - 0.18, y_device - 0.4, x - FINGER_GAP + 0.18, y_device + tall + 0.4)

    # tracks, and their ends on the spines
    for (kind, net), xs in points.items():
        y = y_gate_track[net] if kind == "gate" else y_track[net]
        left_end = min(xs)
        if net in spines:
            left_end = spines[net]
            pen.via2(left_end, y)
            reach.setdefault(net, []).append(y)
        pen.box("metal2", left_end - 0.2, y - TRACK / 2, max(xs) + 0.2, y + TRACK / 2)

    # ring, its well and its rail on the spine
    pen.ring(tap, x0, y_base, right, top)
    if tap == "ntap":
        pen.box("nwell", x0 - 0.62, y_base - 0.62, right + 0.62, top + 0.62)
    x_spine = spines[rail]
    for y in (rail_bottom, rail_top):
        pen.box("metal1", x_spine - 0.2, y - 0.2, x0 + RING, y + 0.2)
        pen.via1(x_spine, y)
        pen.via2(x_spine, y)
        pen.box("metal2", x_spine - 0.25, y - 0.2, x_spine + 0.25, y + 0.2)
        reach.setdefault(rail, []).append(y)
    return (x0, y_base, right, top)


def draw_gd_buf():
    canvas = Canvas("gd_buf")
    pen = Pen(canvas)
    spines = {net: 0.6 + SPINE_PITCH * k for k, net in enumerate(SPINES)}
    x_rows = spines[SPINES[-1]] + 1.6
    reach = {}

    # compensation capacitor at the bottom, out on its top plate and vss on its bottom plate
    cap_side = 36.5
    cap_y = 2.0
    pen.place("cmim", {"w": f"{cap_side}u", "l": f"{cap_side}u"}, x_rows + 0.6, cap_y)
    y_out = cap_y + cap_side + 2.4
    x_out = x_rows + 3.0
    pen.place("via_stack", {"b_layer": "Metal3", "t_layer": "TopMetal1", "vn_columns": 2, "vn_rows": 2},
              x_out, y_out)
    pen.box("topmetal1", x_out - 0.9, cap_y + cap_side - 1.0, x_out + 0.9, y_out + 0.9)
    pen.box("metal3", spines["OUT"] - 0.1, y_out - 0.3, x_out, y_out + 0.3)
    reach.setdefault("OUT", []).append(y_out)
    y_vss = cap_y + 4.0
    pen.box("metal5", spines["VSS"] - 0.5, y_vss - 1.0, x_rows + 1.0, y_vss + 1.0)
    pen.place("via_stack", {"b_layer": "Metal3", "t_layer": "Metal5", "vn_columns": 2, "vn_rows": 2},
              spines["VSS"], y_vss)
    reach.setdefault("VSS", []).append(y_vss)

    # rows
    boxes = []
    y = y_out + 2.0
    for row, gap in ((sink_row(), "well"), (pair_row(), "well"), (source_row(), "same"), (mirror_row(), None)):
        box = draw_row(pen, row, x_rows, y, spines, reach)
        boxes.append(box)
        y = box[3] + (ROW_GAP[gap] + 1.24 if gap else 0)
    height = boxes[-1][3] + 1.5
    width = max(max(b[2] for b in boxes), x_rows + cap_side + 2.0) + 1.0

    # power-down rows between the out spine and the capacitor, below the out strap
    nmos, pmos = power_down_rows()
    x_pd = spines["OUT"] + 0.4
    routes = {**spines, **{net: spines[place] for net, place in LOCAL_SPINES.items()}}
    pd_nmos = draw_row(pen, nmos, x_pd, 21.0, routes, reach)
    pd_pmos = draw_row(pen, pmos, x_pd, pd_nmos[3] + ROW_GAP["well"] + 1.24, routes, reach)
    canvas.box("thickox", x_pd - 1.0, pd_nmos[1] - 1.0, max(pd_nmos[2], pd_pmos[2]) + 0.6, pd_pmos[3] + 1.0)

    # spines and pins
    for net in SPINES + list(LOCAL_SPINES):
        x = routes[net]
        ys = reach[net]
        low = 0.0 if net in PINS_BOTTOM else min(ys) - 0.3
        high = height if net in PINS_TOP else max(ys) + 0.3
        pen.box("metal3", x - 0.1, low, x + 0.1, high)
        if net in PINS_TOP:
            pen.label("metal3_label", net, x, height - 0.3)
        if net in PINS_BOTTOM:
            pen.label("metal3_label", net, x, 0.3)

    # thick oxide over every row, no fill over the rows, the spines and the capacitor
    canvas.box("thickox", x_rows - 1.0, boxes[0][1] - 1.0, width - 0.5, boxes[-1][3] + 1.0)
    canvas.no_fill(0, 0, width, height)
    return canvas


if __name__ == "__main__":
    write(draw_gd_buf())
