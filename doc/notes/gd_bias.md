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

## Design failures

The first pull-up, 0.3 µm by 20 µm, sourced 1.5 µA because of the narrow-width effect, more
than the single-width sense device could sink at a 1.3 µA core current. In the tt operating-point
run `su` sat at 0.67 V and xmstart stayed half on, feeding extra current into the core. The
pull-up was lengthened to 40 µm and the sense device doubled, which leaves `su` at about 13 mV.

The first resistor (six segments of 20 µm) gave 1.3 µA instead of 2.5 µA in the same run.
The core sits in moderate inversion, where the gate-source difference is smaller than the
square law predicts. The segments were shortened to 11.5 µm.
