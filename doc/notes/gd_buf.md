# gd_buf

## Design

gd_buf is a single-stage folded-cascode OTA with a pmos input pair, used as a unity-gain follower
into the 5 pF ADC input. It carries a 2 pF cap_cmim of its own from OUT to VSS, which together with
the load sets the dominant pole. There is no other compensation.

The 5 µA that gd_bias sinks from IB flows through the diode xmpb, and every bias of the cell is
derived from it. The tail xmt carries 20 µA. The input pair (100 µm by 0.5 µm each) has its bulk
on the common source, so the body effect does not raise V_SG at the top of the input range. The
folding sinks carry 15 µA each, and the nmos and pmos cascode branches carry 5 µA. The output side
uses a low-voltage cascode mirror (xmp9 to xmp12). The cascode gates come from weak diodes, xmnc
for `vcn` and xmpc for `vcp`, each fed 5 µA.

| port | direction | function |
|---|---|---|
| VDD, VSS | supply | 3.3 V to 3.6 V, ground |
| EN | in | enable, VDD-level CMOS, low powers the cell down |
| IB | in | bias, gd_bias sinks 5 µA from this pin |
| INP | in | non-inverting input, the hold node |
| INN | in | inverting input, tied to OUT in the top cell |
| OUT | out | follower output into 5 pF |

## Power-down

With EN low, xmpdib (0.3 µm by 1 µm pmos) pulls IB to VDD, which turns off every pmos source and
so every branch of the cell, and xmpdout (0.3 µm by 1 µm nmos) holds OUT at VSS, so that the ADC
input is defined. xmpdout takes its gate from a minimum inverter on EN (xmeninvn and xmeninvp),
which drives nothing else. With EN high both devices are off.

## Operating point

The held range in the channel is about 1.15 V to 1.93 V. The output only goes lower while it tracks
the node up from Vrefl, and it is not read there.

buf_ac checks every device of the signal path at the top of the held range. A follower with its
input at 1.93 V drives a copy of each of its eleven signal-path devices (tail, pair, sinks, nmos
cascodes, mirror and pmos cascodes), biased on the same four terminal voltages, and the deck prints
V_DS − V_DSAT of the worse device of each group and the least of all as `margin_min_mv`. The copies
exist because an extracted cell's devices are renumbered and cannot be probed by name, while its
nets keep their names. `headroom_mv` is the smaller of the tail's and the pair's margin, as before.

The folding nodes sit at `vcn` less the V_GS of the nmos cascodes. With `vcn` from a 0.5 µm by
2.5 µm diode the sinks had the least margin of the cell at 1.93 V, 60 mV at ss_cold and 64 mV at
ss with 3.6 V and 0 C. The diode is now 3 µm long, which raises `vcn` by about 90 mV. The figures
below are schematic, from `signoff sim signoff/gabdiv.toml buf_ac --corner tt,ss_cold,ff_hot -j 2`.

| V_DS − V_DSAT at 1.93 V (mV) | tt | ss_cold | ff_hot |
|---|---|---|---|
| folding sinks xmn5, xmn6, 2.5 µm diode | 89 | 60 | 139 |
| folding sinks xmn5, xmn6, 3 µm diode | 159 | 128 | 216 |
| mirror xmp9, xmp10 | 157 | 135 | 202 |
| pmos cascodes xmp11, xmp12 | 516 | 621 | 525 |
| tail xmt (headroom_mv) | 565 | 504 | 926 |
| nmos cascodes xmn7, xmn8 | 1176 | 1274 | 1157 |
| input pair | 1948 | 2100 | 1725 |
| margin_min_mv | 157 | 128 | 202 |

The least margin is now 128 mV, in the sinks at ss_cold, with the mirror 7 mV behind. A local
operating-point sweep at ss with 3.6 V and 0 C gave 131 mV for the sinks. A longer diode would move
the least margin to the mirror and cost follower error below the held range, so it was not taken.

At a 0.5 V output it is the output cascode xmn8, not the sinks, that leaves saturation. With the
2.5 µm diode xmn8 had −54 mV of margin at tt and −166 mV at ff_hot, while the sinks kept 68 mV and
69 mV, and the follower error at 0.5 V was 0.27 mV at tt and 0.88 mV at ff_hot. With the 3 µm diode
xmn8 has −118 mV and −229 mV and the error is 0.41 mV and 1.31 mV. At the bottom of the held range
(1.15 V) xmn8 keeps at least 381 mV, at ff_hot. These figures come from a local operating-point
sweep of one follower with its gd_bias at 0.5 V, 1.15 V and 1.93 V, run outside the project.

## Stability without the ADC load

A SAR ADC leaves the buffer unloaded between samples, with only its wiring (the 60 fF estimate) on
OUT. Without a capacitor of its own the cell's dominant pole then moves up by a factor of about 80
and meets the folding and mirror poles. buf_ac runs four loop-gain instances side by side, with
5 pF, 2 pF, 1 pF and no ADC load (each with the 60 fF wire estimate), and prints `pm_deg` (5 pF,
the locked row), `pm_2p_deg`, `pm_1p_deg`, `pm_unloaded_deg` and their least, `pm_min_deg`, which
the project row of `signoff/gd_buf.toml` holds to 60 deg at every corner.

| phase margin (deg), schematic | tt | ss_cold | ff_hot |
|---|---|---|---|
| no capacitor, 5 pF | 82.5 | 82.8 | 82.0 |
| no capacitor, 2 pF | 72.9 | 73.5 | 72.0 |
| no capacitor, 1 pF | 62.0 | 62.8 | 61.1 |
| no capacitor, wire only | 28.0 | 29.2 | 25.9 |
| 2 pF capacitor, 5 pF | 84.5 | 84.9 | 84.0 |
| 2 pF capacitor, 2 pF | 80.6 | 81.4 | 79.6 |
| 2 pF capacitor, 1 pF | 77.8 | 78.9 | 76.3 |
| 2 pF capacitor, wire only | 72.8 | 74.6 | 70.4 |

The rows without the capacitor come from the same buf_ac deck run by hand on the previous cell.
A 36.5 µm cap_cmim (2 pF, 1.8 pF at cap bcs) was chosen because 1 pF of load only just reaches
60 deg. The capacitor lowers the unity-gain frequency into 5 pF from 5.7 MHz to 4.1 MHz at tt and
the estimated slew rate from about 3 V/µs to 2.1 V/µs (15 µA into 7 pF), which still leaves the output
settled long before it is read, 2 µs into the hold. It also lowers the buffer's output noise.

## Layout

The cell is drawn once by `layout/gd_buf.py` and measures 77.0 µm by 121.3 µm. Every device is a
single-finger sg13_hv PCell, so Magic extracts each finger as one device and the extracted cell
holds 53 MOS devices (15 nmos, 38 pmos) and the capacitor, against 22 in the schematic before the
fingers are counted. Six of the 53 are end dummies with every terminal on their row's rail, which
LVS drops.

From the bottom up the cell contains the capacitor and four rows, each in its own tap ring with its
metal2 tracks inside the ring. Source and drain columns rise to tracks above the row, and gates
fall to tracks below it.

| row | well and ring | fingers, left to right |
|---|---|---|
| folding sinks | ptap ring on VSS | xmnc, xmn7, dummy, xmn5, xmn6, xmnb, xmn6, xmnbp, xmn5, xmn5, xmn6, dummy, xmn8 |
| input pair | own n-well and ntap ring on tail | dummy, (xmi1, xmi2, xmi2, xmi1) five times, dummy |
| pmos sources | n-well and ntap ring on VDD | dummy, xmt, xmpbn, xmt, xmpb, xmt, xmpbc, xmt, dummy |
| output mirror | n-well and ntap ring on VDD | xmpc, xmp11, xmp9, xmp10, xmp12 |
| power-down nmos | ptap ring on VSS | xmpdout, xmeninvn |
| power-down pmos | n-well and ntap ring on VDD | xmeninvp, xmpdib |

All 10 µm wide devices are one 10 µm finger, the kit's largest. The pair is 2 × 10 fingers in
ABBA order, so both devices have their centroid at the middle of the row. The sinks are 3 µm
fingers of the xmnb unit, and the order above gives xmn5 and xmn6 the same centroid. The pmos
sources are 10 µm by 2 µm units of the IB diode, with the diode in the middle and the four tail
units spread symmetrically about it. Each cascode stands beside the device it shields: xmn7 and
xmn8 at the ends of the sink row next to xmn5 and xmn6, and xmp11 and xmp12 next to xmp9 and xmp10.
The pair's well is 3 µm from the other wells and is tied to `tail` by its ring, so the pair's bulk
is its source as in the schematic.

Every net that leaves its row runs on a vertical metal3 spine in a channel on the left edge, one
spine per net. The pins are the ends of their spines on the cell's edge.

The two power-down rows sit at the side, in the lower part of the channel between the OUT spine
and the capacitor, where only the VSS and OUT spines ran before. xmpdout is the first finger of
its row, so its drain reaches the OUT spine over about 1.5 µm of metal2. The VDD and IB spines
reach down to the pmos row. EN and `enb` run on short spines below the INP and INN spines, in line
with them, since those end at the input pair's gate tracks. The matched rows and the capacitor did
not move.

| pin | layer | edge |
|---|---|---|
| VDD, IB, INP, INN | Metal3 | top |
| VSS, EN, OUT | Metal3 | bottom, EN at x = 3.0 µm between VSS and OUT |

EN enters on the bottom edge, away from INP and INN on the top edge, so the digital line runs
nowhere near the hold node's spine.

The capacitor's top plate (TopMetal1) is OUT, reached through a via stack from the OUT spine, and
its bottom plate (Metal5) is VSS. The kit's NoMetFiller marker covers the whole cell, so the chip's
metal fill lands neither in the matched rows nor beside INP, INN and OUT (see Design failures). No
density or antenna check was run.

The extracted wiring adds about 6 fF to INP and INN, 1.2 fF to OUT and under 1 fF to each folding
node. The power-down devices and their wiring add 2.1 fF to OUT (1.6 fF of it to `enb`), 6.9 fF
to IB and 0.8 fF to INP, from the IB spine beside the INP spine, against the cell without them.

## Results

With the power-down devices drawn, `signoff run signoff/gd_buf.toml -j 2` on 23 Dec 2026 ended
SIGNOFF PASS (DRC, LVS, extraction and both rows). The figures below are from the drawn cell,
extracted, beside those of the cell and schematic without the power-down devices, run the same
way on the same day.

| extracted figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| buffer_pm, 5 pF (deg) | 83.3 | 83.6 | 82.8 |
| buffer_pm_unloaded, pm_min_deg (deg) | 70.4 | 72.1 | 68.3 |
| pm_min_deg without the power-down devices (deg) | 70.4 | 72.1 | 68.3 |
| margin_min_mv (mV) | 159 | 130 | 204 |
| margin_min_mv without the power-down devices (mV) | 159 | 130 | 204 |
| supply current, ibuf_ua (µA) | 50.0 | 41.5 | 64.8 |

The power-down devices moved no figure by more than 0.02 deg or 0.01 mV. `signoff run
signoff/gd_sh.toml -j 2`, whose benches load this schematic, also ended SIGNOFF PASS with its
recorded figures. buf_ac of `signoff/gabdiv.toml` was not run with this cell, because the drawn
gd_bias does not yet carry its EN pin and could not be extracted.

The extracted figures further down in this section were made while the cell carried the kit's
per-layer nofill markers, which changed Magic's extracted capacitance (layout notes, Fill
exclusion). With NoMetFiller alone, `signoff run signoff/gd_buf.toml -j 2` on 23 Dec 2026
ended SIGNOFF PASS and gave:

| row | tt | ss_cold | ff_hot | limit |
|---|---|---|---|---|
| buffer_pm, 5 pF (deg) | 83.3 | 83.6 | 82.8 | ≥ 60 |
| buffer_pm_unloaded, worst of 5 pF, 2 pF, 1 pF and the wire alone (deg) | 70.4 | 72.1 | 68.3 | ≥ 60 |

Schematic figures from `signoff sim signoff/gabdiv.toml buf_ac --corner tt,ss_cold,ff_hot -j 2` and
likewise for noise and settle, with gd_switches and gd_trim extracted. Extracted figures of buf_ac
from `signoff run signoff/gd_buf.toml -j 2`, which ended in SIGNOFF PASS.

| figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| bias current into IB (µA) | 4.90 | 4.08 | 6.34 |
| supply current, ibuf_ua (µA) | 48.9 | 40.5 | 63.5 |
| pm_deg, 5 pF, schematic (deg) | 84.5 | 84.9 | 84.0 |
| pm_deg, 5 pF, extracted (deg) | 84.7 | 85.0 | 86.6 |
| pm_min_deg, schematic (deg) | 72.8 | 74.6 | 70.4 |
| pm_min_deg, extracted (deg) | 73.4 | 75.1 | 71.1 |
| unity-gain frequency into 5 pF, schematic (MHz) | 4.11 | 3.66 | 4.74 |
| unity-gain frequency into 5 pF, extracted (MHz) | 4.14 | 3.68 | 4.17 |
| DC loop gain, a0_db (dB) | 83.8 | 83.6 | 83.7 |
| CMRR, cmrr_db (dB) | 124 | 127 | 117 |
| margin_min_mv (mV) | 157 | 128 | 202 |
| headroom_mv (mV) | 565 | 504 | 926 |
| buffer output noise at 70 C, buf_uv (µV rms) | 45.1 | 44.8 | 45.5 |
| held output noise at 70 C, vn_uv (µV rms) | 54.6 | 53.6 | 55.9 |
| settling error, settle err_uv (µV) | 5.28 | 5.35 | 6.52 |

The extracted cell gives the same operating point and margins as the schematic to the printed
digits. Into 5 pF at ff_hot the extracted loop crosses unity at 4.17 MHz against 4.74 MHz in the
schematic, while the unloaded crossing agrees (16.4 MHz and 16.3 MHz). The cause was not traced,
and the margin moves the safe way.

With gd_buf extracted in `signoff/gabdiv.toml`, the channel benches at tt gave the figures below
(`signoff sim signoff/gabdiv.toml BENCH --corner tt -j 2`).

| bench and figure at tt | schematic gd_buf | extracted gd_buf |
|---|---|---|
| buf_ac pm_deg (deg) | 84.5 | 84.7 |
| buf_ac pm_min_deg (deg) | 72.8 | 73.4 |
| noise vn_uv (µV rms) | 54.6 | 54.4 |
| settle err_uv (µV) | 5.28 | 5.55 |
| power vdd_mw (mW) | 0.340 | 0.340 |
| power run time (s, wall) | 78 | 119 |

The power runs shared the machine with one other bench each, so their times compare only roughly.

The droop bench named the buffer's input device to read its gate current, which an extracted cell
does not allow. A replica of the pair on the same terminal voltages stood in for it, but with
gd_buf extracted the sum of the listed currents at HOLDP (0.00004 pA) missed C_H dV/dt (0.026 pA)
at tt. The extracted cell adds 5.7 fF from INP to `tail`, mostly the INP gate track over the pair's
tail well, and no listed term covered a current through it, a likely cause that was not confirmed.
The channel's droop deck now prints the drift and held levels without the device breakdown (channel
notes, Operating point with floating nodes).

## Design failures

**Sinks at the edge at 1.93 V.** The first cut had its folding sinks 60 mV above V_DSAT at 1.93 V
and ss_cold, and the printed headroom (505 mV) looked only at the tail and the pair. The bench now
prints the margin of the whole signal path, and the `vcn` diode was lengthened from 2.5 µm to 3 µm
(see Operating point).

**Unstable without the ADC.** Compensated by its 5 pF load alone, the follower had 26 deg to 29 deg
of phase margin with the wire estimate only, and 61 deg to 63 deg with 1 pF. The 2 pF capacitor
inside the cell holds it above 70 deg at every load (see Stability without the ADC load).

**Gates lost under the fill marker.** The first extraction of the drawn cell matched no gate: every
finger's gate was a net of its own. The fill-exclusion marker of activ (1/23), drawn over the whole
cell, is read by Magic so that a poly contact under it no longer joins its poly, while source and
drain contacts still extract. A one-device test cell showed the same with only that marker. The
marker was first left out of a 0.9 µm band below each row where the gate contacts sit, and the
cell then passed LVS. The shared fill-exclusion call then left every marker off the shapes already drawn on its plane, and the cell passed LVS with it over the whole cell. That version still changed the extracted capacitance, so the cells now carry NoMetFiller alone (layout notes, Fill exclusion).

**pSD notches.** Single-finger pmos PCells 0.6 µm apart leave 0.24 µm gaps between their pSD
regions (pSD.b, 0.31 µm). One pSD rectangle now covers each pmos row.

**Loop gain with every block extracted.** With gd_bias extracted as well (and the cells still
carrying the per-layer nofill markers that changed their extracted capacitance), the channel's buf_ac
gave a phase margin of −224.8° into 5 pF at ff_hot and −22° with the wire alone at tt, while the
same deck in gd_buf's own configuration (gd_bias from its schematic) gave 84° and 73°. Two faults
of the deck added up. The loops of the bench shared their gd_bias cells (the 5 pF loop with the
common-mode buffer, the wire loop with the 1 pF loop), and since every ac source of the deck acts
at once, the 1 V common-mode excitation reached the loop through the sinks' shared gate line.
Each loop now has a gd_bias of its own, which brought the 5 pF loop back to 84.2° to 85.0°. The
wire loop still read −262° at ff_hot, and its phase above 4 MHz jumped between neighbouring points
of the 1 Hz to 1 GHz sweep while a sweep from 100 kHz showed a smooth −107°. The loop was broken
by an inductor of 1 GH with a 1 F injection capacitor, which leave the ac matrix badly conditioned
at high frequency, so the result depended on the pivots chosen at the first frequency. The test
signal is now a voltage source in series from OUT to INN, a low-impedance node into a gate, and
the run of `signoff sim signoff/gabdiv.toml buf_ac --corner tt,ss_cold,ff_hot` on 23 Dec 2026 (every
block extracted) gave 85.1°, 85.4° and 84.7° into 5 pF and 74.9°, 76.5° and 73.0° with the wire
alone.

## Earlier sizing

The first sizing had 20 µA folding sinks at L = 2 µm and 10 µA cascode branches. In the local
noise run of the follower at tt it gave 54.7 µV rms at 27 C, and 58.9 µV at ff_hot. This is
above the 55 µV block budget once scaled to 70 C. The sinks (thermal and flicker noise) added
nearly as much as the input pair. The cascode branches were cut to 5 µA, and the sinks were made
15 µA at L = 4 µm and the top sources 2 µm by 4 µm.

With `vcp` from a 1 µm by 2 µm diode the top sources were in triode at ff_hot (V_SD 0.45 V
against a vdsat of 0.52 V). A 0.8 µm diode still left them at the edge at tt. The diode is now
0.5 µm by 2 µm.

Narrower input pairs (40 µm to 80 µm) were tried in the same noise run. The induced gate noise of
the pair did not change with gate area and the thermal noise rose slightly, so the pair stayed at
100 µm.
