# gd_sh, bottom-plate sample-and-hold

## Design

The hold capacitor C_H is one cap_cmim of 57.7 µm × 57.7 µm (5.0 pF, 4.5 pF at cap bcs) between
HOLD and an internal bottom node. An NMOS of 2 µm/0.45 µm grounds the bottom node while SHB is
high. A CMOS transmission gate joins IN to HOLD while SHT is high. Two local inverters drive it, the
first giving the PMOS gate and the second the NMOS gate, so the gate edges do not depend on the
wiring of SHT.

The sampling instant is the falling edge of SHB. From then on the bottom node floats, and the
charge that the gate releases when SHT opens leaves mostly into the heavy IN node. What reaches
HOLD stays on it after SHB grounds the bottom plate again, because HOLD is isolated. For that reason
HOLD has no dummy switch. The signal-dependent part is set by the ratio of the gate's two devices,
and 1.5 µm/0.45 µm (NMOS) with 1 µm/0.4 µm (PMOS) gave the flattest held error over 1.15 V to 1.93 V
at all three corners in a sweep with a 30 fF estimate on HOLD. A wider NMOS makes the held error
fall with the input, and a wider PMOS makes it rise. In that sweep (Wn from 0.5 µm to 2 µm, Wp from
0.5 µm to 4 µm) only Wp/Wn of 6 and more exceeded the budget at tt. With the follower on HOLD in
place of the estimate the error rises with the input at 1 µm (see Held step with a gate estimate).

| port | dir | description |
|---|---|---|
| VDD, VSS | supply | 3.3 V to 3.6 V, ground |
| IN | analog | division node (D+ or D−) |
| HOLD | analog | held voltage, to the buffer gate |
| SHT | in | track switch, high tracks |
| SHB | in | bottom-plate switch, high grounds the bottom plate |

The on-resistance of the gate stays below 3.5 kΩ from 1.15 V to 1.93 V at every corner, so HOLD
follows IN with a time constant under 25 ns together with the bottom switch. In hold the NMOS gate
is at VSS and IN is clamped to Vrefl, which gives Vgs = −0.5 V, and the PMOS sees at least 1.37 V
of reverse gate drive.

## Testbench

The sh_step bench runs three copies of the cell in one transient, with IN at 1.15 V, 1.5 V and
1.93 V. Each input is an ideal source behind 50 Ω with 200 pF on IN, steps from Vrefl when S2
closes and returns to Vrefl when S3 closes again. SHT and SHB come from the phase-P clocks of the
timing file (5 ns edges through 50 Ω). Each HOLD drives a gd_buf follower, biased by a gd_bias
output, into the 5 pF ADC load, with the wire estimates of the top cell.

| figure | definition |
|---|---|
| dv_1v15_mv, dv_1v50_mv, dv_1v93_mv | V(HOLD) 2 µs into the hold minus V(IN) at the falling edge of SHB |
| step_spread_mv | largest minus smallest of the three |
| leak_1v15_pa, leak_1v50_pa, leak_1v93_pa | drift of HOLD from 1 µs to 21 µs of hold, with IN at Vrefl, times C_H, positive into HOLD |
| leak_pa | the largest of their magnitudes |
| ch_pf | C_H measured at HOLD by an ac run on a fourth copy in hold |
| ktc_uv | √(kT/C_H) at the corner temperature |

The bench stops without printing figures when any measure finds nothing.

## Results

Schematic, no mismatch, from `signoff sim signoff/gabdiv.toml sh_step --corner tt,ss_cold,ff_hot
-j 3` on 22 Dec 2026.

| corner | dv_1v15_mv | dv_1v50_mv | dv_1v93_mv | step_spread_mv | leak_pa | ch_pf | ktc_uv |
|---|---|---|---|---|---|---|---|
| tt | 0.1707 | 0.1940 | 0.2473 | 0.0766 | 0.015 | 5.002 | 28.8 |
| ss_cold | 0.1568 | 0.1690 | 0.2010 | 0.0442 | 0.004 | 5.500 | 26.2 |
| ff_hot | 0.2080 | 0.2423 | 0.3081 | 0.1000 | 0.968 | 4.504 | 32.4 |

The common offset of about 0.2 mV comes from the bottom switch. The part that rises with the input
comes from the follower's input charge, which settles after the bottom plate is grounded again (see
Held step with a gate estimate). The spread stays under the 0.3 mV budget at every corner. The leakage at ff_hot is largest with HOLD at 1.15 V, where the PMOS gate is furthest above
HOLD (see Hold leakage). A run at ss_cold with reltol = 1e-5 moved step_spread_mv by 3 µV, a tenth
of the margin being 26 µV, and a manual run of the fast and hot crossing at 3.3 V gave a spread of
0.016 mV and 0.44 pA. Both were made with the gate estimate on HOLD and were not repeated.

## Hold leakage

In hold, HOLD carries the hold-side junctions of the two track-switch devices, the top plate of C_H,
its wire and the gate of the buffer's input device. The droop bench prints the current of each over
its droop window for both sensor settings, which put each hold node near either end of the range,
and checks that the currents add up to C_H dV/dt. The figures below come from the run of the droop
bench at tt, ss_cold and ff_hot on 22 Dec 2026 (`signoff sim signoff/gabdiv.toml droop --corner
tt,ss_cold,ff_hot -j 2`), with gd_sh, gd_buf and gd_bias from their schematics and gd_switches and
gd_trim from their extracted layouts. They are taken on the DP side, and the DN side gives the same
device currents to within 0.1 %. The sign is that of the bench, so a current drawn from HOLD is
positive and a negative figure charges HOLD.

| corner | HOLD (V) | PMOS (pA) | gate-induced (pA) | junction (pA) | NMOS (pA) | C_H dV/dt (pA) | residual (pA) |
|---|---|---|---|---|---|---|---|
| tt | 1.155 | −0.00268 | −0.00212 | −0.00056 | 0.00039 | 0.0027 | 0.0004 |
| tt | 1.872 | −0.00041 | −0.00001 | −0.00040 | 0.00039 | −0.0039 | −0.0040 |
| ss_cold | 1.154 | −0.00002 | 0.00000 | −0.00002 | 0.00015 | 0.00095 | 0.0011 |
| ss_cold | 1.868 | −0.00001 | 0.00000 | −0.00001 | 0.00015 | 0.0011 | 0.0012 |
| ff_hot | 1.156 | −0.970 | −0.910 | −0.060 | 0.0018 | 0.956 | −0.011 |
| ff_hot | 1.876 | −0.125 | −0.079 | −0.046 | 0.0018 | 0.110 | −0.013 |

The leak comes from the PMOS of the track switch. In hold its gate is at VDD and its n-well supplies
current into HOLD through the hold-side p+ junction. At ff_hot, 94 % of it at the low end of the
range is gate-induced drain leakage at that junction, which is the source terminal in the netlist
and so appears as igisl of the PSP model, and the rest is the junction's reverse current. Raising
HOLD from 1.156 V to 1.876 V lowers the gate-to-junction voltage from 2.44 V to 1.72 V and cuts the
gate-induced part by a factor of 12, as expected of band-to-band tunnelling, while the junction part
changes by less than a third. Conduction through the channel is nil, because the PMOS figure equals
the sum of its two parts to the printed digits. At ff_hot the NMOS draws 2 fA of junction current
into the substrate, and the buffer gate draws none, because the kit's sg13_hv models carry no gate
tunnelling current. At 1.15 V and ff_hot the 0.97 pA raises HOLD by 4.24 µV in the 20 µs of the
droop window.

At tt and ss_cold the device currents are below 3 fA and no longer set the drift. C_H dV/dt then
differs from their sum by up to 6 fA, the size of the gmin shunts (1e-15 S on every junction, not
shown by any device current) and of the integration error on a drift of a few hundredths of a
microvolt. The droop figures at those corners (0.025 µV and 0.003 µV) are therefore the simulator's
and only say that the leak is below about 0.01 pA. At ff_hot the residual of about −0.012 pA is the
same at both ends of the range and within the bench's tolerance of 0.01 pA plus a tenth of the
largest current.

The hold nodes reach their operating point without rshunt as described in the whole-channel
simulation notes, section Operating point with floating nodes.

## Layout

The extracted figures further down in this section were made while the cell carried the kit's
per-layer nofill markers, which changed Magic's extracted capacitance (layout notes, Fill
exclusion). With NoMetFiller alone, `signoff run signoff/gd_sh.toml -j 2` on 23 Dec 2026
ended SIGNOFF PASS and gave:

| row | tt | ss_cold | ff_hot | limit |
|---|---|---|---|---|
| droop (µV) | 0.038 | 0.017 | 1.50 | ≤ 100 |
| step_spread (mV) | 0.034 | 0.010 | 0.052 | ≤ 0.3 |

`layout/gd_sh.py` draws the cell from the kit's sg13_hv PCells and plain shapes. The cell is
62.2 µm wide and 71.3 µm high (4442 µm²), and the hold capacitor takes the upper 59 µm of it. Its
side is the constant `HOLD_CAP_SIDE` of the script, and the device columns are placed from the
capacitor's right edge.

| part | place |
|---|---|
| C_H (cap_cmim, 57.7 µm square) | x 1.0 µm to 58.7 µm, y 13.0 µm to 70.7 µm |
| VSS rail with its ptap strip | y 11.0 µm to 11.8 µm, full width |
| NMOS row (drivers, bottom switch, track switch) | bottoms at y 7.8 µm |
| six Metal2 tracks (VDD, track_gate_p, IN, HOLD, track_gate_n, VSS and bottom) | y 4.3 µm to 7.3 µm |
| PMOS row (drivers, track switch) in one n-well | y 2.8 µm to 3.8 µm |
| VDD rail with its ntap strip | y 0.6 µm to 1.4 µm, full width |

Along the strip below the capacitor, from left to right, stand the SHT driver pair (x 46.4 µm),
the second driver pair (x 48.9 µm), the bottom-plate switch (x 51.4 µm) with its Metal5 riser to
the bottom plate (x 53.4 µm), a VSS shield on Metal3 (x 54.6 µm), the IN lead (x 56.0 µm), the
track switch (x 57.2 µm) and the HOLD via stack (x 60.75 µm). Left of the drivers the strip holds
only the two rails. Each device has one finger, and every gate is contacted on the side away from
the tracks and reaches its track on Metal3. The track switch's two devices stand one above the
other with IN on their left column and HOLD on their right, so its gate tracks arrive from the
drivers' side and end at its gates. HOLD leaves the capacitor on its right edge, away from the
phase pins, as a TopMetal1 strap down to the via stack, which drops to the short Metal2 HOLD track
and the HOLD pin. The shield stands between the HOLD side and the phase lines, the drivers and the
bottom-plate riser. One thick-oxide region covers the strip.

| pin | layer | edge |
|---|---|---|
| SHT | Metal3 | bottom, x 46.97 µm |
| SHB | Metal3 | bottom, x 51.97 µm |
| IN | Metal3 | bottom, x 56.0 µm |
| HOLD | Metal2 | right, y 6.1 µm |
| VDD | Metal1 rail | left and right, y 0.6 µm to 1.4 µm |
| VSS | Metal1 rail | left and right, y 11.0 µm to 11.8 µm |

The track switch keeps the PCells' one-finger diffusion of 0.34 µm on its HOLD side, the smallest
in the cell. The schematic's junction areas already equal the drawn diffusions, so the schematic
is unchanged. Magic extracts the schematic's seven MOS devices and the capacitor. The bottom
plate carries 31.9 fF to VSS, which the schematic never had. HOLD carries 0.43 fF to VSS and
0.15 fF to the bottom node, and Magic finds no coupling from HOLD to SHT, SHB, either gate track
or IN. The kit's NoMetFiller marker covers the capacitor and the strip from the shield to the
right edge, which keeps the chip's metal fill out of both (see Design failures).

`signoff run signoff/gd_sh.toml -j 2` ended SIGNOFF PASS on 23 Dec 2026: DRC clean, LVS matched,
and both rows met at every corner on the extracted cell. The whole run took 74 s. The follower and
its bias come from their schematics, through the configuration's SPICE includes. The droop bench
(`benches/sh_droop.sp`) runs two copies of the cell with IN at 1.15 V and 1.93 V, each with its
follower and ADC load, and prints the larger drift of HOLD from 1 µs to 21 µs of hold. The held
step comes from the sh_step bench described above.

| corner | dv_1v15_mv | dv_1v50_mv | dv_1v93_mv | step_spread_mv, extracted | step_spread_mv, schematic | leak_pa | droop_uv, extracted | droop_uv, schematic |
|---|---|---|---|---|---|---|---|---|
| tt | 0.1963 | 0.2231 | 0.2775 | 0.081 | 0.077 | 0.010 | 0.020 | 0.040 |
| ss_cold | 0.1793 | 0.1972 | 0.2315 | 0.052 | 0.044 | 0.006 | 0.002 | 0.006 |
| ff_hot | 0.2313 | 0.2726 | 0.3417 | 0.110 | 0.100 | 0.336 | 1.49 | 4.31 |

The schematic spreads are those of the Results section. The schematic droop comes from
`signoff sim signoff/gd_sh.toml droop --corner tt,ss_cold,ff_hot --schematic -j 2`. On the
extracted cell, which adds the bottom plate's 31.9 fF and the wiring to the schematic, the common
step is about 0.02 mV higher and the spread 0.004 mV to 0.010 mV higher, so the spread stays under
a third of its 0.3 mV budget. The droop falls on the
extracted cell because signoff gives each extracted MOS pre_layout=0, and the kit's card then
shortens the gate overlap by 10 nm. The gate-induced leak at the track switch's PMOS falls from
0.98 pA to 0.35 pA at ff_hot, which a manual run of both decks with the device currents saved
showed. A manual run of the droop deck with gmin of 1e-16 and 1e-17 moved no figure by more than
0.02 nV at tt and ff_hot.

With the layout key of gd_sh in the channel's configuration, `signoff sim signoff/gabdiv.toml
sh_step --corner tt -j 2` printed the same figures as the gd_sh configuration at tt (spread
0.081 mV). The channel's droop bench stops on the extracted cell, because it probes the devices
of gd_sh by their schematic names (xmn, xmp, xch), which the extracted netlist numbers afresh. Its
run at tt with that probing removed by hand gave 0.0095 µV, against 0.025 µV on the schematic.

## Design notes

**Leak read from gmin.** The first transient of sh_step at tt showed HOLD drifting by 2.3 pA
at 1.15 V and 3.8 pA at 1.93 V, although a DC sweep of the same cell in hold drew under 0.01 pA. The
drift was proportional to V(HOLD) and matched 2 pS, which is the simulator's gmin of 1e-12 S on two
junctions. The bench sets gmin = 1e-15, and the drift then agreed with the DC current at every
corner. The droop bench sets the same gmin.

**Measure resolution.** A meas result keeps about seven significant digits, so V(HOLD) read
directly in the first sh_step run at tt had a resolution of 1 µV and leak_pa came in steps of
0.25 pA. The bench now measures the deviation of HOLD and IN from their nominal level.

**Figures lost between plots.** In the first version of the bench, the op and ac runs for C_H came
after the transient and made new plots, so the figures that combined both came out empty. The op
and ac now run first and pass C_H and the temperature on as shell variables.

**Held step with a gate estimate.** The bench first loaded HOLD with 30 fF for the buffer gate and
its wire. Its held step fell from 0.214 mV at 1.15 V to 0.198 mV at 1.93 V at tt, while the
channel's own hold nodes rose from 0.145 mV at 1.154 V to 0.215 mV at 1.868 V. With the step taken
from that bench, the channel model missed the transistors' dV by 0.110 mV at (250, 50) pF. Reading
the channel at instants around the sampling edges showed why. When SHB grounds the bottom plate
again, the plate has floated to about −42 mV, and HOLD follows it less the share of the charge that
sits on HOLD's own load. That load is about 116 fF, and most of it is the follower's input, whose
charge changes as the follower settles. Each HOLD now drives a gd_buf follower into its ADC load, as
in the top cell. The held step then rises with the input as it does in the channel, and the model
meets the transistors' dV within 0.030 mV at tt. A floating 384 pF input in place of the 50 Ω
source did not change the step. With the follower on HOLD, a narrower PMOS gives a flatter step at tt (spread 0.031 mV
with 0.6 µm, 0.077 mV with 1 µm, 0.128 mV with 1.5 µm, manual runs of the bench with the PMOS width
changed). The 1 µm device was kept, because the tracking row holds with a wide margin and a
narrower PMOS raises the on-resistance at the top of the range, and the width was not chosen again.

**Fill marker over the gates.** With the kit's fill-exclusion markers drawn over the track switch,
LVS found the gates of both switch devices open while DRC passed. Magic reads the Activ marker
(1/23) as obsactive, which it paints into the plane that holds diffusion, poly and their contacts,
so the gate contacts under it were lost. The other markers left the extraction unchanged when
each was drawn alone. The strip first got every marker but Activ's, and the capacitor, which
has no diffusion under it, all of them. The shared fill-exclusion call then left every marker off the shapes already drawn on its plane, and the cell passed LVS. That version still changed the extracted capacitance, so the cells now carry NoMetFiller alone (layout notes, Fill exclusion).
