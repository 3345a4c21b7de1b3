# gd_switches design notes

## Design

The switch network contains five CMOS transmission gates on sg13_hv devices. Each gate has its own
pair of inverters: the first drives the PMOS gate (`gate_pK`, low closes) and the second drives the
NMOS gate (`gate_nK`, high closes). A phase pin therefore sees one small inverter input only. The
drivers are 1 µm NMOS and 2 µm PMOS at minimum length, which give gate edges under 1 ns at ss_cold
into the largest switch gate.

| switch | joins | NMOS | PMOS | dummy on |
|---|---|---|---|---|
| S1 | VREFH to CREF | 1 µm | 24 µm (4 fingers) | CREF |
| S2 | CREF to DP | 12 µm (2 fingers) | 12 µm (2 fingers) | none |
| S3 | VREFL to DP | 5 µm | 1 µm | DP |
| S4 | CREF to DN | 12 µm (2 fingers) | 12 µm (2 fingers) | none |
| S5 | VREFL to DN | 5 µm | 1 µm | DN |

Every NMOS is drawn at L = 0.45 µm and every PMOS at L = 0.40 µm. Junction areas and perimeters
follow the kit's own pre-layout formulas, with the totals given for multi-finger devices.

S1 passes 2.5 V, where an NMOS with its gate at VDD is nearly off, so its conduction comes from the
PMOS. S3 and S5 pass 0.5 V and rely on the NMOS for the same reason. The minority device of each
of these switches helps only while its node is far from the reference, as at power-up.

Each dummy is a half-size copy of its main TG, with source and drain shorted on the node side. Its
NMOS is gated by `gate_pK` and its PMOS by `gate_nK`, so it closes as the main switch opens and
takes back the half of the channel charge that the main switch releases towards the node. The
dummy gate edge also cancels the coupling through the main switch's overlap capacitance.

S2 and S4 have equal NMOS and PMOS widths. A switch sized for on-resistance alone would be
PMOS-heavy, because the PMOS carries the top of the division range, but the NMOS-heavier balance
keeps the closing charge at 1.93 V close to zero. That point sits on the smallest total
capacitance (177 pF at C_D = 50 pF), so it dominates the tracking error. The larger charge left at
1.15 V sits on 377 pF and counts less than half as much.

Every switch is off in hold with Vgs ≤ −0.5 V by construction. The NMOS gates sit at VSS and the
nodes never fall below VREFL, and the PMOS gates sit at VDD and the nodes never rise above VREFH.
The NMOS of S3 and S5 meets the bound exactly, at −0.5 V.

## Verification

The closing bench instantiates gd_switches alone in six fixtures and runs one AC, one DC sweep and
one transient analysis.

- The closing charge of S2 is measured with CREF and DP both held at 1.15 V, 1.5 V and 1.93 V by
  one stiff source through two ammeters, while S5 clamps DN to VREFL. The sum of both pin currents
  is integrated over each closing edge. A positive value is charge taken from the joined node.
  The S4 fixture is the mirror image, with CREF and DN joined and DP clamped by S3. Both fixtures
  close on the same phase waveform, so they see the same supply.
- The opening residue of S1, S3 and S5 is measured into their real loads: C_ref with its ESR and
  inductance, the sensor model with 2 pF of coupling, and references behind 10 Ω and 5 nH. The
  three switches open one after another, and each pin current is integrated over 400 ns or more.
  A positive value is charge delivered into the node.
- On-resistance uses a 10 mV drop across the closed switch. S2 and S4 are swept from 1.1 V to
  1.95 V, and S1, S3 and S5 sit at their references.
- Pin load is the AC admittance at 1 MHz of each pin at 1.5 V, with every switch open and the other
  pins held. It contains the junctions and the overlap capacitance to the gate nodes.
  `cj_dp_dn_diff_ff` is `cj_dp_ff` − `cj_dn_ff`. The pin loads are reported and are not rows.
- `q_close_s2_track_mv` is |Q(1.93 V)/177 pF − Q(1.15 V)/377 pF| for S2, the effect of the closing
  charge on the tracking row at the (50, 250) pF extreme, where the error at (150, 150) pF is zero
  by symmetry. `q_close_s4_track_mv` is the same for S4, and `q_close_track_mv`, which the closing
  row judges, is the worse of the two.

Every measure starts from a marker value and is checked before any figure is printed, and the
transient must reach the end of the last integration window. A failed measure prints no figure and
ends the run with an error.

## Results

Figures from `signoff sim signoff/gd_switches.toml closing --schematic` on the schematic. S4 and
S5 print the same figures as S2 and S3, and `cj_dp_dn_diff_ff` is below 1 aF.

| figure | budget | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| ron_s2_max_ohm (1.1 V to 1.95 V) | ≤ 600 | 370 | 443 | 247 |
| ron_s1_ohm (2.5 V) | ≤ 500 | 288 | 334 | 277 |
| ron_s3_ohm (0.5 V) | ≤ 500 | 325 | 313 | 327 |
| q_close_s2_1v15_fc | | −36.9 | −34.4 | −47.2 |
| q_close_s2_1v50_fc | | −23.9 | −23.4 | −32.9 |
| q_close_s2_1v93_fc | | −4.0 | −4.3 | −12.2 |
| q_close_track_mv | ≤ 0.15 | 0.075 | 0.067 | 0.056 |
| q_s1_fc | ≤ 20 | 0.61 | 0.53 | 0.48 |
| q_s3_fc | ≤ 20 | 0.05 | 0.00 | 0.13 |
| q_s5_fc | ≤ 20 | −0.15 | −0.17 | −0.10 |
| cj_cref_ff | ≤ 300 | 62 | 61 | 61 |
| cj_dp_ff, cj_dn_ff | ≤ 300 | 21 | 21 | 21 |

The crossings were run once with `--at`. At ss, 3.3 V and 70 C the S2 on-resistance reaches
514 Ω, S1 373 Ω and S3 405 Ω, which is the slowest case. At ff, 3.3 V and 70 C, S2 reaches 335 Ω,
S1 262 Ω and S3 351 Ω, and q_close_track_mv is 0.085 mV.

A run at ten times tighter reltol and a fifth of the time step moved the charges by less than
0.4 fC and q_close_track_mv by 0.002 mV at tt.

Without dummies, the same bench gives 40 fC for S1 and −13 fC for S3 and S5 at tt. The residue
with dummies depends on how the released charge splits between the reference and the node. In
this bench the split is close to even, but pads, ESD diodes and wiring change it, so the track
bench remains the judge. Mismatch between a dummy and its switch has not been run.

## Layout

The layout script of the core draws the cell from the kit's sg13_hv PCells and plain shapes. The
cell is 48.4 µm wide and 73.1 µm high (3542 µm²). The switches are placed in three rows that follow
the signal flow: S1 and its dummy at the top, S2 and S4 in the middle and S3 and S5 at the bottom.
The DN side is drawn once and mirrored about the vertical line through CREF into the DP side, so
S2 and S4, S3 and S5, their dummies and the DP and DN straps have the same wiring. S1 stands left
of that line with its drivers towards the S1 pin, and its dummy stands right of it, with the CREF
strap between the two.

Each phase is one block of a PMOS row in an n-well with an ntap ring over an NMOS row in a ptap
ring. From the centre line outwards a block holds the switch, its dummy, the buffer inverter and
the drive inverter, so the drivers sit at the outer edge beside their phase pin. A dummy has the
finger direction of its switch and faces the switch's node-side column. The gate nets and the phase
run on Metal2 in a channel between the two rows, which the NMOS gates and drains reach on Metal3.
The switch terminals run on Metal2 along the far side of each row to the Metal3 straps. The outer
sides of the rings are the Metal1 rails, and they are carried to one VDD and one VSS strap on each
side. The rails of the S1 block join the two sides. One thick-oxide region covers the whole cell.

| pin | layer | place |
|---|---|---|
| VREFH, CREF | Metal3 | top, CREF on the centre line |
| DP, DN | Metal3 | left and right edge, over the S2 to S3 rows (S4 to S5) |
| VREFL | Metal3 | bottom, on the centre line |
| S1, S2, S3 | Metal2 | left edge, beside their drivers |
| S4, S5 | Metal2 | right edge, beside their drivers |
| VDD, VSS | Metal3 straps, Metal1 rails | both sides, full height |

Every finger is 6 µm wide or less, and each device has the finger count of the schematic. The
schematic's junction areas already equal the PCells' diffusion (0.34 µm end columns and 0.38 µm
inner columns), so the schematic is unchanged. Magic extracts one device for each finger, 46 in
all, which signoff merges into the schematic's 36 for LVS. The extracted netlist that the closing
bench simulates keeps the 46.

`signoff run signoff/gd_switches.toml -j 2` ends SIGNOFF PASS: DRC clean, LVS with 36 devices and
12 ports matched, 129 fF of extracted wiring capacitance, and the closing row met at every corner.
The whole run takes about 80 s. The figures below come from that run, on the extracted layout.

| figure | budget | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| q_close_s2_1v15_fc | | −38.8 | −36.0 | −49.4 |
| q_close_s2_1v93_fc | | −10.2 | −9.6 | −19.1 |
| q_close_s2_track_mv | | 0.045 | 0.041 | 0.023 |
| q_close_s4_track_mv | | 0.045 | 0.041 | 0.023 |
| q_close_track_mv | ≤ 0.15 | 0.045 | 0.041 | 0.023 |
| q_s1_fc | ≤ 20 | 0.56 | 0.51 | 0.46 |
| q_s3_fc | ≤ 20 | −0.59 | −0.61 | −0.61 |
| q_s5_fc | ≤ 20 | −0.72 | −0.74 | −0.77 |
| cj_cref_ff | < 300 | 80.8 | 82.1 | 77.8 |
| cj_dp_ff | | 39.44 | 40.03 | 38.65 |
| cj_dn_ff | | 39.45 | 40.04 | 38.66 |
| cj_dp_dn_diff_ff | within ±5 | −0.011 | −0.011 | −0.011 |

The S2 and S4 charges agree within 0.2 aC at every corner. The DP and DN loads differ by 11 aF at
every corner, and the S1 block above them is the only part of the cell that is not mirrored.
Against the schematic, the extracted pin loads are 16 fF to 21 fF higher, and the closing charge is
5 fC to 7 fC more negative at 1.93 V and about 2 fC more negative at 1.15 V, which lowers the
tracking effect from 0.075 mV to 0.045 mV at tt. The residue of S3 and S5 changes sign and stays
below 1 fC.

## Design failures

**S2 sized for on-resistance alone.** The first S2 had a 5 µm NMOS and a 16 µm PMOS. The closing
bench at tt, run with ngspice outside signoff on the kit's tt models, gave +22 fC at 1.93 V and
−5 fC at 1.15 V, which is 0.14 mV of tracking error against the 0.15 mV budget. The PMOS channel
dominated, and its charge grew towards the top of the range, where the node capacitance is
smallest. The NMOS was widened to 10 µm and the PMOS narrowed to 12 µm, which brought the error to
0.08 mV.

**Thin on-resistance margin when slow and hot.** With the 10 µm NMOS in S2 and a 20 µm PMOS in S1,
the closing bench at ss_cold with `--at temp=70` gave 561 Ω for S2 and 453 Ω for S1. The limits were
met, but with little room for wiring resistance. Mobility falls with temperature, and the slow
corner is tested cold only. The S2 NMOS was widened to 12 µm, which also lowered the tracking error,
and the S1 PMOS to 24 µm.

**Measure results printed as figures.** The first signoff run of the closing bench at tt listed the
raw measure results (for example `q_close_1v15` in coulombs) beside the intended figures, because
each `meas` line prints its own `name = value`. The output of every `meas` is now sent to
/dev/null, and only the checked figures are printed.

**AC and DC figures lost after the transient.** The closing bench at tt and ff_hot failed in
signoff with `&cj_cref_ff: no such variable`, because the figures were printed at the end from
vectors that belong to the AC and DC plots. Each figure is now copied into a control variable in
its own analysis and printed from there.

**Failed integration windows read as zero.** The closing bench, run by hand with its transient cut
to 1.0 µs, printed every figure and ended without an error. An `integ` measure whose window lies
past the end of the run returns 0 instead of failing, so it overwrote its marker value. The deck
now fails unless the transient reaches the end of the last window at 1.88 µs, and the same run
cut to 1.0 µs or 1.8 µs now ends with an error.
