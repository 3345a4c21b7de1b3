"""$PYTHON_EXE layout/gd_sh.py writes build/gds/gd_sh.gds."""

from drawing import Canvas, Mirror, frange, write

HOLD_CAP_SIDE = 57.7

# mim corner and the strip of devices below it
MIM_X = 1.0
STRIP_TOP = 11.8
MIM_Y = STRIP_TOP + 1.2
PLATE_MARGIN = 0.6

# rows: the vdd rail, the pmos row, six metal2 tracks, the nmos row and the vss rail
VDD_RAIL = (0.6, 1.4)
P_BOTTOM = 2.8
N_BOTTOM = 7.8
VSS_RAIL = (11.0, STRIP_TOP)
TRACKS = {"vdd": 4.3, "gate_p": 4.9, "in": 5.5, "hold": 6.1, "gate_n": 6.7, "vss": 7.3}

# device columns, walking left from the hold via stack that sits just right of the mim
HOLD_STACK_GAP = 1.45
TG_FROM_STACK = 3.55
IN_FROM_TG = 1.2
SHIELD_FROM_TG = 2.6
PITCH = 2.5


class Pen(Mirror):

    def metal1_to_metal3(self, x, y):
        self.via1(x, y)
        self.square("metal2", x, y, 0.4)
        self.via2(x, y)

    def taps(self, left, right, bottom, top, kind):
        """A tap strip of Activ under its metal1 rail, contacts every 1 um."""
        self.box("activ", left, bottom, right, top)
        if kind == "p":
            self.box("psd", left - 0.18, bottom - 0.18, right + 0.18, top + 0.18)
        for x in frange(left + 0.3, right - 0.3, 1.0):
            self.square("cont", x, (bottom + top) / 2, 0.16)


class Device:
    """One-finger HV device with its gate pad on the side away from the tracks.

    x is the left edge of its active. Columns are source (left) and drain (right).
    """

    def __init__(self, pen, pcell, width, length, x, bottom):
        pen.canvas.place(pcell, {"w": f"{width:g}u", "l": f"{length:g}u", "ng": 1}, x, bottom)
        self.pen = pen
        self.bottom, self.top = bottom, bottom + width
        self.source = x + 0.15
        self.drain = x + length + 0.53
        self.gate = x + 0.34 + length / 2
        above = pcell == "nmosHV"
        edge = self.top if above else self.bottom
        sign = 1 if above else -1
        self.pad = edge + sign * 0.7
        pen.box("gatpoly", self.gate - length / 2, edge + sign * 0.18, self.gate + length / 2, edge + sign * 0.9)
        pen.box("metal1", self.gate - 0.365, edge + sign * 0.5, self.gate + 0.365, edge + sign * 0.9)
        pen.canvas.place("via_stack", {"b_layer": "GatPoly", "t_layer": "Metal1", "vn_columns": 1, "vn_rows": 1},
                         self.gate, self.pad)
        pen.metal1_to_metal3(self.gate, self.pad)
        # stubs leave the active on the side of the tracks
        self.stub_edge = self.bottom if above else self.top

    def stub(self, x, track_y):
        self.pen.box("metal1", x - 0.145, min(self.stub_edge, track_y), x + 0.145, max(self.stub_edge, track_y))
        self.pen.via1(x, track_y)

    def gate_to(self, y):
        self.pen.vline("metal3", self.gate, self.pad, y)


def draw_gd_sh():
    canvas = Canvas("gd_sh")
    pen = Pen(canvas)

    # hold capacitor, top plate first in the schematic
    mim_right = MIM_X + HOLD_CAP_SIDE
    mim_top = MIM_Y + HOLD_CAP_SIDE
    canvas.place("cmim", {"w": f"{HOLD_CAP_SIDE}u", "l": f"{HOLD_CAP_SIDE}u"}, MIM_X, MIM_Y)

    # column positions
    x_stack = mim_right + PLATE_MARGIN + HOLD_STACK_GAP
    width = x_stack + 1.4
    x_tg = x_stack - TG_FROM_STACK
    x_in = x_tg - IN_FROM_TG
    x_shield = x_tg - SHIELD_FROM_TG
    x_bottom = x_shield - 1.2
    x_ground = x_bottom - 2.0
    x_buffer = x_ground - PITCH
    x_drive = x_buffer - PITCH
    x_tie = x_drive - 1.3
    strip_left = x_tie - 0.9

    # rails, taps, wells and thick oxide
    pen.box("metal1", 0, VDD_RAIL[0], width, VDD_RAIL[1])
    pen.box("metal1", 0, VSS_RAIL[0], width, VSS_RAIL[1])
    pen.taps(strip_left + 0.6, x_tg + 2.4, VDD_RAIL[0] + 0.1, VDD_RAIL[1] - 0.1, "n")
    pen.taps(strip_left + 0.6, width - 0.6, VSS_RAIL[0] + 0.1, VSS_RAIL[1] - 0.1, "p")
    pen.box("nwell", strip_left - 0.02, VDD_RAIL[0] - 0.52, x_tg + 3.02, P_BOTTOM + 1.62)
    pen.box("thickox", strip_left - 0.3, 0.02, width - 0.1, STRIP_TOP + 0.3)

    # local drivers: SHT to track_gate_p, track_gate_p to track_gate_n
    drive_p = Device(pen, "pmosHV", 1, 0.45, x_drive, P_BOTTOM)
    drive_n = Device(pen, "nmosHV", 0.5, 0.45, x_drive, N_BOTTOM)
    buffer_p = Device(pen, "pmosHV", 1, 0.45, x_buffer, P_BOTTOM)
    buffer_n = Device(pen, "nmosHV", 0.5, 0.45, x_buffer, N_BOTTOM)
    for p_device, n_device, output in ((drive_p, drive_n, "gate_p"), (buffer_p, buffer_n, "gate_n")):
        p_device.stub(p_device.source, TRACKS["vdd"])
        n_device.stub(n_device.source, TRACKS["vss"])
        pen.box("metal1", p_device.drain - 0.145, p_device.top, p_device.drain + 0.145, n_device.bottom)
        pen.via1(p_device.drain, TRACKS[output])
    pen.vline("metal3", drive_p.gate, 0.15, drive_n.pad)
    pen.vline("metal3", buffer_p.gate, buffer_p.pad, buffer_n.pad)
    pen.via2(buffer_p.gate, TRACKS["gate_p"])

    # bottom-plate switch, its drain up to the mim bottom plate
    ground = Device(pen, "nmosHV", 2, 0.45, x_ground, N_BOTTOM)
    ground.stub(ground.source, TRACKS["vss"])
    ground.stub(ground.drain, TRACKS["vss"])
    pen.hline("metal2", TRACKS["vss"], ground.drain, x_bottom)
    pen.via2(x_bottom, TRACKS["vss"])
    pen.vline("metal3", x_bottom, TRACKS["vss"], TRACKS["vss"] + 0.6)
    pen.via3_4(x_bottom, TRACKS["vss"] + 0.6)
    pen.vline("metal5", x_bottom, TRACKS["vss"] + 0.6, MIM_Y, 1.0)
    pen.vline("metal3", ground.gate, 0.15, ground.pad)

    # track switch, one finger each, in on the left column and hold on the right
    tg_p = Device(pen, "pmosHV", 1, 0.4, x_tg, P_BOTTOM)
    tg_n = Device(pen, "nmosHV", 1.5, 0.45, x_tg, N_BOTTOM)
    pen.box("metal1", tg_p.source - 0.08, tg_p.top, tg_p.source + 0.08, tg_n.bottom)
    pen.box("metal1", tg_p.drain - 0.08, tg_p.top, tg_n.drain + 0.08, tg_n.bottom)
    pen.via1(tg_p.source, TRACKS["in"])
    pen.via1((tg_p.drain + tg_n.drain) / 2, TRACKS["hold"])
    tg_p.gate_to(TRACKS["gate_p"])
    pen.via2(tg_p.gate, TRACKS["gate_p"])
    tg_n.gate_to(TRACKS["gate_n"])
    pen.via2(tg_n.gate, TRACKS["gate_n"])

    # tracks
    pen.hline("metal2", TRACKS["vdd"], x_tie, buffer_p.source)
    pen.hline("metal2", TRACKS["vss"], x_tie, ground.source)
    pen.hline("metal2", TRACKS["gate_p"], drive_p.drain, tg_p.gate)
    pen.hline("metal2", TRACKS["gate_n"], buffer_p.drain, tg_n.gate)
    pen.hline("metal2", TRACKS["in"], x_in, tg_p.source)
    pen.hline("metal2", TRACKS["hold"], tg_p.drain, width)
    for track, rail in (("vdd", VDD_RAIL[1]), ("vss", VSS_RAIL[0])):
        pen.box("metal1", x_tie - 0.145, min(TRACKS[track], rail), x_tie + 0.145, max(TRACKS[track], rail))
        pen.via1(x_tie, TRACKS[track])

    # in down to the bottom edge
    pen.via2(x_in, TRACKS["in"])
    pen.vline("metal3", x_in, 0.15, TRACKS["in"])

    # vss shield between hold and the drivers, phase lines and bottom plate
    pen.metal1_to_metal3(x_shield, sum(VSS_RAIL) / 2)
    pen.vline("metal3", x_shield, VDD_RAIL[1] + 0.5, sum(VSS_RAIL) / 2)

    # hold: via stack beside the mim, top metal up and across the mim's right edge
    canvas.place("via_stack", {"b_layer": "Metal2", "t_layer": "TopMetal1", "vn_columns": 2, "vn_rows": 2},
                 x_stack, TRACKS["hold"])
    pen.box("topmetal1", x_stack - 0.82, TRACKS["hold"] - 0.82, x_stack + 0.82, MIM_Y + 2.5)
    pen.box("topmetal1", mim_right - 1.2, MIM_Y + 0.7, x_stack + 0.82, MIM_Y + 2.5)

    # pins
    canvas.label("metal3_label", "SHT", drive_p.gate, 0.15)
    canvas.label("metal3_label", "SHB", ground.gate, 0.15)
    canvas.label("metal3_label", "IN", x_in, 0.15)
    canvas.label("metal2_label", "HOLD", width - 0.15, TRACKS["hold"])
    canvas.label("metal1_label", "VDD", 0.15, sum(VDD_RAIL) / 2)
    canvas.label("metal1_label", "VSS", 0.15, sum(VSS_RAIL) / 2)

    # no fill over the mim, hold and the track switch
    canvas.no_fill(MIM_X - PLATE_MARGIN, MIM_Y - PLATE_MARGIN, mim_right + PLATE_MARGIN, mim_top + PLATE_MARGIN)
    canvas.no_fill(x_shield, 0, width, MIM_Y - PLATE_MARGIN)
    return canvas


if __name__ == "__main__":
    write(draw_gd_sh())
