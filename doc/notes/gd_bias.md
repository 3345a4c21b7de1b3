# gd_bias

## Design

gd_bias is a beta multiplier with an rppd resistor. The diode xm1 and the four units of xm2 share
their gate node `ng`, and the resistor from the sources of xm2 (node `nr`) to VSS takes the
difference of their gate-source voltages. The pmos mirror xm3, xm4 forces equal currents in the two
branches. The core runs at about 2.5 µA a branch in moderate inversion, so v(nr) is the reference
current times R (about 84 mV at tt).

Every nmos of the core, the sense device and the output sinks is built from one 4 µm by 2 µm unit:
xm1 is one unit, xm2 four, xmsense two and each output sink two. The two sinks therefore carry twice
the current of xm1, 5 µA each. They pull their current from the IB pin of a buffer, whose own diode
sets the buffer's bias.

The resistor is six equal straight segments in series (xr1 to xr6, 0.5 µm by 11.7 µm each). A
straight segment has no bends, so the schematic and the drawn cell use the same device and the
extracted netlist gives the same length.

| port | direction | function |
|---|---|---|
| VDD, VSS | supply | 3.3 V to 3.6 V, ground |
| EN | in | high runs the cell, low powers it down |
| IBP | out | 5 µA sink for the D+ buffer |
| IBN | out | 5 µA sink for the D− buffer |

## Power-down

A minimum inverter (xmeninvn, xmeninvp) makes `enb` from EN. With EN low, xmpdng holds `ng` at VSS
and xmpdpg holds `pg` at VDD, so the core and both sinks carry no current. `enb` also cuts the
start-up pull-up xmpu, and xmpdsu holds `su` at VSS so that xmstart does not pull `pg` against
xmpdpg. The three switches are 0.3 µm by 1 µm, so that off they leak a negligible part of the branch
current. In a 60 µs transient at tt with the schematic and both outputs held at 1.5 V, the cell
drew 1 pA from VDD with EN low, and 0.75 µA once the pull-up was left ungated. The start-up bench
ties EN to VDD, so EN rises with the supply there. EN edges on a running supply, and EN held low
through the supply ramp, are run in the channel by the wake and modes benches (modes notes).

## Start-up

The start-up senses the core current at DC. The long pmos xmpu (0.3 µm by 40 µm, gate on `enb`) pulls
node `su` up while the core carries no current, and xmstart then pulls the mirror gate `pg` low.
Once the core conducts, the two xmsense units (a copy of the core current, twice xm1) hold `su` near
VSS and xmstart is off. No capacitor is involved, so the circuit starts at any supply edge rate. The
standing current of xmpu is about 0.75 µA.

With xmstart removed, the core stays off on a 100 µs ramp at ss_cold (v(nr) = 8 µV after 60 µs),
which shows that the start-up path is needed and is the one that works.

## Layout

`layout/gd_bias.py` draws the cell (80.5 µm by 22.4 µm) in three regions.

| region | contents |
|---|---|
| lower left, ptap ring | the nmos row, its gate line below it and five Metal2 tracks above it (su, IBN, IBP, pg, nr), xmstart at the right end of the row, and xmeninvn, xmpdsu and xmpdng at its left end |
| upper left, n-well with ntap ring | the pmos mirror and the pull-up xmpu side by side, four Metal2 tracks below them (pg, ng, su, enb), and xmeninvp and xmpdpg at the left end |
| right, ptap ring | the resistor, clear of the thick-oxide region |

The power-down devices stand left of the matched rows, inside the same tap rings, n-well and
thick oxide, which were widened to the left by 7.1 µm. The rows, the mirror and the resistor did
not move. In the nmos ring the gates of xmpdsu and xmpdng share a poly bar above them that the
inverter's drain joins, and their drains reach the `su` track and the gate line, both extended to
the left. In the n-well the gates of xmeninvp and xmpdpg share a poly bar below them, and their
drains reach the `enb` and `pg` tracks. EN rises on Metal3 from the bottom edge past the gate of
xmeninvn to that bar, and `enb` rises on Metal3 from the nmos poly bar to the `enb` track, which
runs right to the gate of xmpu.

The nmos row holds thirteen single-finger units at a 3.5 µm pitch, in common centroid about xm1:

    dummy  sense  xm2  IBN  xm2  IBP  xm1  IBP  xm2  IBN  xm2  sense  dummy

Each pair of units of one device stands at equal distances on either side of xm1, so a linear
gradient gives xm2, the sinks and the sense device the same mean position as xm1. The units to the
right of xm1 are wired as mirror images of those to its left. The end dummies have gate, source and
drain on VSS, so every active unit has a neighbour on both sides. All gates of the row meet on a
Metal2 line below it, where the drain of xm1 joins them.

The mirror is one four-finger pmos of 2 µm fingers in the order xm3, xm4, xm4, xm3 (ABBA). The two
outer drains are `pg`, the shared middle drain is `ng`, and all four gates are `pg`.

The resistor is eight straight rppd segments at a 1.4 µm pitch: the six segments of the chain,
joined head to head in Metal1 at alternating ends, and one dummy on VSS at each end. `nr` enters at
the top of the first segment and the chain ends on VSS at the top of the sixth.

| segment | w (µm) | l (µm) | net at its ends |
|---|---|---|---|
| dummy | 0.5 | 11.7 | VSS, VSS |
| xr1 to xr6 | 0.5 | 11.7 each | nr to VSS in series |
| dummy | 0.5 | 11.7 | VSS, VSS |

The extracted netlist holds the six segments as drawn (rppd, w = 0.5 µm, l = 11.7 µm, b = 0). An
operating point of that chain in ngspice alone, with the kit's model, gives 36.5 kΩ at typical and
27 C, 39.9 kΩ at res wcs and 0 C, and 33.1 kΩ at res bcs and 70 C. The former bent device (11.5 µm, five bends)
gives 37.0 kΩ at typical in the same run, so the segments were lengthened from 11.5 µm to 11.7 µm
to keep the outputs at 5.0 µA at tt.

The extracted cell holds 32 devices: seventeen nmos (eleven units, two dummies, xmstart, xmeninvn,
xmpdsu and xmpdng), seven pmos (four mirror fingers, xmpu, xmeninvp and xmpdpg) and eight rppd
(six and two dummies). The schematic needs no
dummies, because LVS drops devices with every terminal on one net.

The NoMetFiller marker covers the inside of the nmos ring, power-down devices included, the mirror and the inside of the
resistor ring. Density and antenna checks were not run.

| pin | layer | edge |
|---|---|---|
| VDD | Metal3 | top, from the ntap ring |
| VSS | Metal3 | bottom, from the ptap ring |
| EN | Metal3 | bottom, 3.5 µm from the left edge |
| IBN | Metal3 | bottom |
| IBP | Metal3 | bottom |

## Results

With the power-down devices drawn, `signoff run signoff/gd_bias.toml -j 2` on 23 Dec 2026 ended
SIGNOFF PASS, with DRC, LVS, extraction, the four rows and the three segment faults. The figures
come from the extracted netlist of the drawn cell, with EN tied to VDD.

| row | tt | ss_cold | ff_hot | limit |
|---|---|---|---|---|
| startup (µs) | 0.111 | 0.123 | 0.106 | ≤ 20 |
| sink current, bias_tt, bias_ss_cold, bias_ff_hot (µA) | 5.010 | 4.172 | 6.469 | bands of 4 % |
| start-up, 100 µs ramp (µs) | −8.04 | −6.64 | −7.78 | |
| v(nr) (mV) | 84.3 | 76.7 | 98.1 | |

An earlier run on the cell without the power-down devices, also on 23 Dec 2026, gave 0.112,
0.121 and 0.106 µs and the same currents. The figures further down in this section were made earlier, while
the cell carried the kit's per-layer nofill markers, which changed Magic's extracted capacitance
(layout notes, Fill exclusion).

From `signoff sim signoff/gd_bias.toml startup` with the drawn cell alone and its two buffers
(gd_buf schematic) as followers, the buffer inputs at the mid-reference level ramping with VDD.
The schematic figures come from the same command with `--schematic`.

| figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| sink current, schematic (µA) | 5.01 | 4.17 | 6.47 |
| sink current, extracted (µA) | 5.01 | 4.17 | 6.47 |
| v(nr), extracted (mV) | 84.3 | 76.7 | 98.1 |
| start-up, 1 µs ramp, extracted (µs) | 0.11 | 0.11 | −0.23 |
| start-up, 100 µs ramp, extracted (µs) | −8.0 | −6.5 | −7.7 |

The sink currents of the schematic and the extracted cell agree to four digits, because the
extracted netlist holds the same devices and only adds capacitance. The current spreads by −17 %
(ss_cold) and +29 % (ff_hot), less than the −35 % to +75 % allowed for, because the core is in
moderate inversion rather than in strong inversion.

In the channel with the drawn cell before the power-down devices (`signoff sim signoff/gabdiv.toml power --corner tt`) the
stand-alone bias draws 15.4 µA in all with 5.01 µA at each output, and the supply power is
0.347 mW.

## Sign-off configuration

`signoff/gd_bias.toml` (kind analog) holds the drawn cell with `benches/bias_startup.sp`, which
reads the buffers' schematic by `.include`. gd_buf is not a cell of this configuration, so its
subcircuit stays in the deck. The locked startup row is the worse of the two ramps, from VDD at
90 % to the moment that both sink currents stay within 5 % of their running values.

The project adds one bias-current row for each corner on `startup.ib_ua`, the mean of the two sink
currents, each a band of ±4 % about the current of the drawn cell at that corner.

| row | corner | limit (µA) | extracted (µA) |
|---|---|---|---|
| bias_tt | tt | 4.81 to 5.21 | 5.01 |
| bias_ss_cold | ss_cold | 4.01 to 4.34 | 4.17 |
| bias_ff_hot | ff_hot | 6.21 to 6.73 | 6.47 |

A single band over all corners would have to span −17 % to +29 %, and no plausible length error
would leave it. At one corner the figure has no spread, because no mismatch is drawn. The current
goes as about R^−1.44, so a band of 4 % catches a total resistance that is 3 % off, one segment
about 2 µm short.

## Planted faults

`tests/faults/bias_segment_short.patch` draws the fourth segment 7.7 µm long instead of 11.7 µm.
DRC still passes, the chain falls by about 6 % and the current rises by 8.5 % at every corner. In
`signoff run signoff/gd_bias.toml` it was caught by all three bias rows (5.44 µA at tt, 4.53 µA at
ss_cold, 7.02 µA at ff_hot), and gave the same figures once the power-down devices were drawn. LVS reports it as well, because it compares the merged length of
series resistors (66.2 µm against 70.2 µm).

The channel's start-up fault first tied the gate of the pull-up xmpu to VDD, so that the start-up
device never fired. On the schematic of the channel it gave 26.1 µs at tt (the core starts late from
leakage), 1000 µs at ss_cold (the core never starts) and 0.96 µs at ff_hot, so the startup row
caught it. With the drawn cell it was no longer caught: the patched copy gave 0.11 µs at tt,
0.21 µs at ss_cold and −0.02 µs at ff_hot. The Metal2 track of `su` runs over the pmos n-well, and
the extracted netlist gives it 1.46 fF to VDD against 1.77 fF to VSS. While the core is off nothing
holds `su`, so the supply ramp lifts it by capacitive division, xmstart conducts and the core starts
without the pull-up. The faulty schematic in the bias-alone deck with its buffer inputs at ground
took 36 µs at ss_cold, and 0.63 µs once those two capacitors were added to it, which confirms the
path. The start-up of the correct cell does not rest on this coupling.

`tests/faults/startup_never_fires.patch` now wires the drain of xmstart to the gate line `ng` in
place of `pg`, in the schematic and in the drawn cell alike, so that DRC and LVS still pass against
each other and the extracted netlist carries the slip. With the core off, the pull-up holds `su`
high and xmstart then holds `ng` at VSS, so the core never starts. A scratch copy with the patch
gave 1000 µs (the current never within its band) at tt and ss_cold in `signoff sim
signoff/gabdiv.toml startup`. Its [[fault]] entry rebuilds the layout. With the power-down
devices drawn, the same command at tt on a scratch copy rebuilt by `make layout` gave 1000 µs
with the patch and −0.245 µs without it. In that copy gd_buf was simulated from its schematic,
because its drawn cell has no EN label yet and could not be extracted.

`tests/faults/startup_pullup_ungated.patch` leaves the start-up pull-up xmpu ungated, its gate on
VSS as before the power-down devices, in the schematic and in the drawn cell, where a Metal3 link
takes the pull-up's gate down to the ptap ring. With EN high nothing changes. With EN low, xmpdsu
holds `su` at VSS while xmpu still conducts, and the schematic transient of the Power-down section
draws 0.75 µA from VDD instead of 1 pA. The patched copy passed DRC and LVS against the patched
schematic, and the unpatched layout fails LVS against it. The channel configuration plants it
against the pd_current row, whose deck it fails at every corner (see the modes notes).

## Design failures

The first pull-up, 0.3 µm by 20 µm, sourced 1.5 µA because of the narrow-width effect, more
than the single-width sense device could sink at a 1.3 µA core current. In the tt operating-point
run `su` sat at 0.67 V and xmstart stayed half on, feeding extra current into the core. The
pull-up was lengthened to 40 µm and the sense device doubled, which leaves `su` at about 13 mV.

The first resistor (six segments of 20 µm) gave 1.3 µA instead of 2.5 µA in the same run.
The core sits in moderate inversion, where the gate-source difference is smaller than the
square law predicts. The segments were shortened to 11.5 µm, and to straight segments of 11.7 µm
once the cell was drawn.

The first drawn cell failed LVS with every gate on a net of its own and no resistor. Magic reads
each per-layer fill marker (Activ, GatPoly and the metals on datatype 23) as an obstruction that
replaces whatever it covers on its plane, so the markers over the rows removed the poly and the
metal from the extracted netlist. The fill-exclusion call then left out of each marker the shapes
already drawn on its plane (for Activ and GatPoly also the rppd body, which is drawn on PolyRes
only), and the cell passed LVS. That version still changed the extracted capacitance, so the cells now carry NoMetFiller alone (layout notes, Fill exclusion).

The first DRC run found the resistor segments at a 1.2 µm pitch too close (EXTBlock 0.31 µm and
SalBlock 0.42 µm spacing), the thick oxide flush with the ptap ring (0.27 µm overlap needed) and
the lone Metal2 pads of the via stacks under 0.144 µm². The pitch went to 1.4 µm, the thick oxide
to 0.3 µm beyond the ring, and the Metal2 pads to 0.4 µm.
