# gd_trim, sign-magnitude capacitor trim

## Design

The array contains two mirrored 6-bit binary halves, one on DP and one on DN. Every unit is its own
cap_cmim of 12.89 µm × 12.89 µm with its top plate on the pin. Bit b of a half has 2^b units that
share one bottom node. An NMOS grounds that node when the bit is active. A transmission gate ties it
to the pin when the bit is idle, so the idle units hold no charge. The gate is needed because the
pins run from 0.5 V to 2.5 V.

| port | dir | description |
|---|---|---|
| VDD, VSS | supply | 3.3 V to 3.6 V, ground |
| DP, DN | analog | sensor nodes D+ and D− |
| T0 … T5 | in | trim magnitude, LSB 0.25 pF, static VDD-level CMOS |
| T6 | in | trim sign, 0 adds the trim to DP and 1 to DN |

Bit b of the DP half is enabled by T_b AND NOT T6, and bit b of the DN half by T_b AND T6. Each
enable is a NAND2 and an inverter on sg13_hv devices, and the NAND output drives the gate's NMOS
directly. T6 is buffered by two inverters, so each half takes its sign from an internal node.

The switches of bit b are single fingers of 0.3 µm × 2^b (0.3 µm for bit 0 up to 9.6 µm for bit 5,
within the 10 µm that nmosHV and pmosHV allow in one finger), so their junctions scale with the weight
and shift the LSB without adding DNL. Magic extracts every finger as its own device, and single
fingers keep the extracted cell at the schematic's 112 transistors. The 0.3 µm switch of bit 0 has
about 4.7 kΩ to ground and 5.4 kΩ to 21 kΩ through the gate over the pin range, which gives about
1 ns to 5 ns on 0.25 pF at every corner, and every wider switch keeps that time constant on its
units. A unit sheds about 1.6 fF of switch junction from the pin when it is enabled, and the unit side
is chosen so that the step is 0.25 pF at cap typ.

The idle load is about 120 fF on each pin at tt on the schematic and is the same on both halves.
In the active state the gate's NMOS has its gate and its bottom-side terminal at VSS, so it is held
off at Vgs = 0 V only. With the earlier multi-finger switches, each pin drew about 0.33 nA of
junction leakage at ff_hot with the pins at 2.5 V, whether its half was active or idle. The leakage
of the single-finger switches has not been measured.

## Testbench

The trim_dnl bench biases DP and DN at 1.4 V from ideal sources and drives T0 to T6 from DC sources
at 0 V or VDD through 50 Ω. For each of the 128 states it runs one ac point at 1 MHz with the test
signal on DP, then one on DN, and takes C = Im(I)/(2πfV). It writes one line per state to
trim_caps.txt in the run folder: sign, magnitude, C(DP) and C(DN) in farad, with six significant
digits, which resolves 0.1 fF at full scale.

`python3 -m gabdiv.dnl` reads that file from the folder named by SIGNOFF_DIR. The signed trim is
C(DP) − C(DN) at the signed code s, with s = +m for T6 = 0 and s = −m for T6 = 1. Code 0 is taken
with T6 = 0. The LSB is (C(+63) − C(−63))/126, and the error of each step from s to s + 1 is
|step/LSB − 1|, including the steps from −1 to 0 and from 0 to +1. The command exits non-zero on a
missing file, a line without exactly four fields, a field that is not a number, a code outside the
range, a repeated code or a missing code.

| figure | definition |
|---|---|
| step_err_max_lsb | worst step error, in LSB (0.18 at most) |
| worst_step_from, worst_step_to | the codes of that step, the lower code winning a tie |
| lsb_ff | LSB in fF |
| idle_mismatch_ff | \|C(DP) − C(DN)\| at code 0 |
| zero_sign_diff_ff | difference of the signed trim at magnitude 0 between T6 = 0 and T6 = 1 |

## Results

Schematic, no mismatch, from `signoff sim` of trim_dnl with `--schematic` after the switches were
made single fingers.

| corner | step_err_max_lsb | worst step | lsb_ff | idle_mismatch_ff | zero_sign_diff_ff |
|---|---|---|---|---|---|
| tt | 0.00064 | −32 to −31 | 249.68 | 0 | 0 |
| ss_cold | 0.00026 | −62 to −61 | 274.67 | 0 | 0 |
| ff_hot | 0.00084 | −32 to −31 | 224.76 | 0 | 0 |

The runs with the pins at 0.5 V and at 2.5 V were made with the earlier multi-finger switches
(at most 0.0021 LSB at ss_cold and ff_hot) and have not been repeated. The mismatch of the units
is not yet simulated. The drawn cell is judged under Layout.

## Layout

`draw_gd_trim()` in the core layout script draws the cell from the kit's cmim, nmosHV and pmosHV
PCells and plain shapes. The cell is 424.8 µm wide and 250.3 µm tall, and LVS reports an area of
0.106 mm².

### Floorplan

The DP half stands on the left and the DN half on the right, mirror images about the vertical
centre line. Each half is an 8 × 8 array of units on a pitch of 24 µm across and 20 µm up, so the
bottom plates are 9.9 µm apart across and 5.9 µm apart up everywhere. A ring of 52 dummy units
surrounds both halves. Below the array lie the switch slices of both halves, with the two sign
inverters at the centre line.

| unit | place in a half |
|---|---|
| bit 5 | columns 0, 1, 6 and 7 |
| bit 4 | columns 2 and 5 |
| bit 3 | columns 3 and 4, rows 0, 1, 6 and 7 |
| bit 2 | columns 3 and 4, rows 2 and 5 |
| bit 1 | (3, 4) and (4, 3) |
| bit 0 | (3, 3) |
| spare | (4, 4) |

Places are (column, row). Column 0 is the outer column of a half and row 0 the bottom row. Every
bit from 1 to 5 has its mean position at the centre of the half, and bit 0 lies half a pitch off it.
Bits 5 and 4 take whole columns because the length of their lines, and with it their capacitance to
ground, then follows their weight.

The top plates of a row are joined by a TopMetal1 strap 3 µm wide to the node bus, a TopMetal1 line
3 µm wide in the outer channel of the half that runs down into the switch area. The strap of row 4
stops at the spare, and its inner part is joined to row 5. Every dummy unit and the spare have
their top plate tied to their own bottom plate through a TopVia1 just outside the MIM. A Metal5
strap joins the bottom plates of the dummy ring and ties them to the ptap ring at the two lower
corners, and the spare reaches that strap through its own Metal3 line.

### Bit lines

Each unit reaches its bit line through a Metal5 tab 0.6 µm wide, 2 µm above the lower edge of the
unit, and a Via4 and Via3 stack. The lines are Metal3, 0.2 µm wide, in the channels between the
columns.

| channel of a half | lines |
|---|---|
| between columns 0 and 1, 1 and 2 | bit 5 of columns 0 and 1 |
| between columns 2 and 3 | bit 4 of column 2 |
| between columns 3 and 4 | bits 0, 3, 2 and 1, 2.4 µm apart |
| between columns 4 and 5 | bit 4 of column 5, and the spare's line to VSS |
| between columns 5 and 6, 6 and 7 | bit 5 of columns 6 and 7 |

Bits 5 and 4 join their lines in the channel above the top row, and one line of each continues down
to the switch area. Below the dummy ring the lines fan out, without crossing, to six slices per half
16 µm apart. Lines of different bits are at least 2.1 µm apart, via pads included. Metal4 carries
only the via pads, so no two bits are stacked on Metal3 and Metal4. The tabs of the two centre
columns cross up to two lines of other bits on Metal5, two metal levels above them.

### Switch area

One NMOS row inside a ptap ring and one PMOS row inside an n-well with an ntap ring run under the
whole array, and one ThickGateOx region covers both rings, so every sg13_hv device lies wholly inside
it. A slice holds the three switches of its bit, its NAND2 and its inverter. The NMOS tops and the
PMOS bottoms are aligned, the sources and drains reach Metal2 tracks along the inside of each ring,
and gates that share an input are stacked so that one Metal3 line serves both. The trim inputs, the
sign and the local enables run as Metal2 tracks between the rings. A bit line enters its slice on
Metal3 at its NMOS switches and runs 36 µm further down to its PMOS switch.

| port | layer | place |
|---|---|---|
| DP, DN | TopMetal1 | the node bus of each half, below the dummy ring |
| VSS | Metal2 | the source track inside the ptap ring, DP side |
| VDD | Metal2 | the source track inside the ntap ring, DP side |
| T0 … T5 | Metal2 | their tracks at the centre line |
| T6 | Metal2 | the input track of the sign buffer |

### Bit-line loads

The extracted netlist of the last `signoff run` gives these loads for each bit of the DP half, the
bottom plate of every unit included. The DN half is the same to 0.01 fF. The net load is the
capacitance to ground less the capacitance to the pin, and its share is the total net load divided
by 63 and multiplied by the weight.

| bit | to ground (fF) | to pin (fF) | to other bits (fF) | net load (fF) | share (fF) | excess (fF) |
|---|---|---|---|---|---|---|
| 0 | 12.5 | 2.7 | 2.7 | 9.9 | 3.3 | +6.5 |
| 1 | 17.0 | 4.0 | 3.2 | 13.0 | 6.7 | +6.3 |
| 2 | 19.9 | 7.1 | 5.9 | 12.8 | 13.3 | −0.5 |
| 3 | 34.7 | 13.0 | 6.2 | 21.7 | 26.7 | −5.0 |
| 4 | 75.8 | 25.6 | 2.5 | 50.3 | 53.3 | −3.0 |
| 5 | 152.2 | 50.0 | 1.7 | 102.3 | 106.6 | −4.3 |

The coupling to other bits counts only while exactly one of the two bits is active, and it is left
out of the net load. The lines of bits 0 and 1 must reach the middle of the half, and that length is
the part of their load that their weight does not cover. The step between magnitudes 7 and 8
therefore errs by the excess of bit 3 less those of bits 0 to 2, −17.3 fF, which is 0.070 LSB of
246.6 fF and agrees with the 0.0717 LSB of the bench at tt.

The idle load of each pin on the extracted cell is 609 fF at tt, against 120 fF on the schematic.
About 310 fF of the difference is the bottom plates and bit lines, which sit at the pin potential
while their bits are idle, and about 200 fF is the top-plate straps, the node bus and the node
tracks of the switch area. It is a linear load, the same on DP and DN within 0.01 fF.

### Sign-off

`signoff run signoff/gd_trim.toml -j 2` passed DRC, LVS, extraction (capacitance only, 1755 fF of
wiring) and the trim_step row. LVS matches the 112 transistors and 126 units, and drops the 52
dummies and 2 spares, which have both plates on VSS. The trim_dnl bench ran on the extracted
cell.

| corner | step_err_max_lsb | worst step | lsb_ff | idle_mismatch_ff | zero_sign_diff_ff |
|---|---|---|---|---|---|
| tt | 0.0717 | −8 to −7 | 246.62 | 0.005 | 0.010 |
| ss_cold | 0.0649 | −8 to −7 | 271.59 | 0.006 | 0.012 |
| ff_hot | 0.0798 | −8 to −7 | 221.71 | 0.005 | 0.010 |

The limit is 0.18 LSB. The extracted loads do not follow the cap corner while the units do, so the
error in LSB is largest at ff_hot, where the LSB is smallest. The whole run took 33 s on two cores.

## Design notes

**Loop lost after the first state.** The first trim_dnl deck kept its loop counters in vectors.
Each ac run makes a new plot, and `destroy all` removed the counters after the first state, so the
deck wrote one line. The loops now use shell variables with foreach.

**Empty cell.** The first trim_dnl run at tt under signoff used the empty gd_trim placeholder,
and every capacitance read 0. The post-processor stopped with "the trim does not rise from code −63
to +63", which is the intended failure for such a file.

**LSB 0.5 % low.** With 12.86 µm units, which give 250.1 fF alone, the bench
at tt read an LSB of 248.7 fF, because an enabled unit sheds the junctions of its switches from the
pin. The units were made 12.89 µm (251.3 fF alone), and the LSB became 249.8 fF (249.7 fF with the
single-finger switches).

**Split unit fingers.** The switches were first 2^b fingers of 0.3 µm in the schematic. Magic extracts every
finger as its own device, so the extracted gd_trim held 454 transistors and its transient ran about
4 times slower than the schematic. Each switch is now one finger of the full width.

**Notched jogs.** In the first drawing of the layout, every wire ended at its centre point, which left
notches narrower than 0.2 µm at the corners of the fan-out jogs and DRC failed M3.a in 64 places.
Wires now extend half their width past their end points.

**Contact bar at a ring corner.** The contacts of the side and the top of the ntap ring met at one
corner and merged into a bar, and DRC failed CntB.a1. The contacts of the sides now stop 1 µm short
of the corners.
