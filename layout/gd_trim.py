"""$PYTHON_EXE layout/gd_trim.py writes build/gds/gd_trim.gds."""

from drawing import Canvas, Mirror, write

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


def trim_pins(canvas):
    """Every pin on the cell's edge: DP and DN left and right on TopMetal1, the supplies on the
    tap rings' Metal1 at the left, the trim bits on Metal4 drops to the bottom."""
    box = canvas.top.dbbox()
    left, right, bottom = box.left, box.right, box.bottom

    for sign, name in ((-1, "DP"), (1, "DN")):
        edge = right if sign > 0 else left
        canvas.box("topmetal1", sign * 190.0, -37.2, edge, -35.2)
        canvas.label("topmetal1_label", name, edge - sign * 0.5, -36.2)

    for name, y in (("VSS", (TRIM_NRING_BOTTOM + TRIM_NRING_TOP) / 2), ("VDD", (TRIM_PRING_BOTTOM + TRIM_PRING_TOP) / 2)):
        canvas.box("metal1", left, y - 0.5, -TRIM_RING_X + 0.5, y + 0.5)
        canvas.label("metal1_label", name, left + 0.3, y)

    drops = [(f"T{bit}", -2.0 + 0.8 * bit, trim_b_track(bit)) for bit in range(6)]
    drops.append(("T6", TRIM_T6_X + 0.3, trim_b_track(TRIM_B_MIDDLE)))
    for name, x, y in drops:
        for layer, size in (("via2", 0.19), ("metal3", 0.4), ("via3", 0.19), ("metal4", 0.4)):
            canvas.box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)
        canvas.box("metal2", x - 0.15, y - 0.15, x + 0.15, y + 0.15)
        canvas.box("metal4", x - 0.15, bottom, x + 0.15, y)
        canvas.label("metal4_label", name, x, bottom + 0.3)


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

    trim_pins(canvas)
    box = canvas.top.dbbox()
    canvas.no_fill(box.left, box.bottom, box.right, box.top)
    return canvas


if __name__ == "__main__":
    write(draw_gd_trim())
