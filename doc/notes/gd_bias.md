# gd_bias

## Design

gd_bias is a beta multiplier with an rppd resistor. The diode xm1 and the four-finger xm2 share
their gate node `ng`, and the resistor xr from the source of xm2 (node `nr`) to VSS takes the
difference of their gate-source voltages. The pmos mirror xm3, xm4 forces equal currents in the two
branches. The core runs at about 2.3 µA a branch in moderate inversion, so v(nr) is the reference
current times R (about 84 mV at tt).

Two nmos sinks with twice the width of xm1 give 5 µA each. They pull their current from the IB pin
of a buffer, whose own diode sets the buffer's bias.

| port | direction | function |
|---|---|---|
| VDD, VSS | supply | 3.3 V to 3.6 V, ground |
| IBP | out | 5 µA sink for the D+ buffer |
| IBN | out | 5 µA sink for the D− buffer |

## Start-up

The start-up senses the core current at DC. The long pmos xmpu (0.3 µm by 40 µm, gate at VSS) pulls
node `su` up while the core carries no current, and xmstart then pulls the mirror gate `pg` low.
Once the core conducts, xmsense (a copy of the core current, twice the width of xm1) holds `su` at
about 13 mV and xmstart is off. No capacitor is involved, so the circuit starts at any supply edge
rate. The standing current of xmpu is about 0.75 µA.

With xmstart removed, the core stays off on a 100 µs ramp at ss_cold (v(nr) = 8 µV after 60 µs),
which shows that the start-up path is needed and is the one that works.

## Results

Schematic, the outputs loaded by two gd_buf instances as in the channel.

| figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| IBP, IBN sink current (µA) | 4.90 | 4.08 | 6.34 |
| total bias current, outputs included (µA) | 15.1 | 12.7 | 19.4 |
| v(nr) (mV) | 83.7 | 76.1 | 97.4 |
| v(su) when running (mV) | 12.6 | 14.3 | 12.6 |

On both ramps v(nr) is within 5 % of its final value before VDD reaches 90 %, so the start-up time
is set by the supply ramp alone. The current spreads by −17 % (ss_cold) and +29 % (ff_hot),
less than the −35 % to +75 % allowed for, because the core is in moderate inversion rather than
in strong inversion. The startup bench of the project holds the row, and these figures come from
a separate transient run of the same circuit.

## Start-up figures and the planted fault

The startup bench prints the signed time from VDD at 90 % to the last instant that v(nr) is outside
5 % of the running value, which comes from a separate run at full supply guided into the running
state. On the schematic (`signoff sim signoff/gabdiv.toml startup --corner tt,ss_cold,ff_hot`):

| corner | 1 µs ramp (µs) | VDD then (V) | 100 µs ramp (µs) | VDD then (V) | v(nr) running (mV) |
|---|---|---|---|---|---|
| tt | −0.27 | 2.09 | −21.4 | 2.26 | 83.7 |
| ss_cold | −0.29 | 2.02 | −18.9 | 2.34 | 76.1 |
| ff_hot | −0.29 | 2.21 | −23.0 | 2.41 | 97.4 |

The planted fault (tests/faults/startup_never_fires.patch) ties the gate of xmpu to VDD, so the
start-up device never fires. In a copy with the patch applied, the same command gave 26.1 µs at
tt (the core starts late from leakage), 1000 µs at ss_cold (the core never leaves its zero-current
state, and both ramps end 100 % away from the running value) and 0.96 µs at ff_hot, where junction
leakage at 70 C starts the core by itself. The startup row therefore catches the fault at tt and
ss_cold, and not at ff_hot.

## Design failures

The first pull-up, 0.3 µm by 20 µm, sourced 1.5 µA because of the narrow-width effect, more
than the single-width sense device could sink at a 1.3 µA core current. In the tt operating-point
run `su` sat at 0.67 V and xmstart stayed half on, feeding extra current into the core. The
pull-up was lengthened to 40 µm and the sense device doubled, which leaves `su` at about 13 mV.

The first resistor (six segments of 20 µm) gave 1.3 µA instead of 2.5 µA in the same run.
The core sits in moderate inversion, where the gate-source difference is smaller than the
square law predicts. The segments were shortened to 11.5 µm.
