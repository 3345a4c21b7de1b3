# gd_buf

## Design

gd_buf is a single-stage folded-cascode OTA with a pmos input pair, used as a unity-gain follower
into the 5 pF ADC input. The load capacitance sets the dominant pole, and there is no internal
compensation.

The 5 µA that gd_bias sinks from IB flows through the diode xmpb, and every bias of the cell is
derived from it. The tail xmt carries 20 µA. The input pair (100 µm by 0.5 µm each) has its bulk
on the common source, so the body effect does not raise V_SG at the top of the input range. The
folding sinks carry 15 µA each, and the nmos and pmos cascode branches carry 5 µA. The output side
uses a low-voltage cascode mirror (xmp9 to xmp12). The cascode gates come from weak diodes, xmnc
for `vcn` and xmpc for `vcp`, each fed 5 µA.

| port | direction | function |
|---|---|---|
| VDD, VSS | supply | 3.3 V to 3.6 V, ground |
| IB | in | bias, gd_bias sinks 5 µA from this pin |
| INP | in | non-inverting input, the hold node |
| INN | in | inverting input, tied to OUT in the top cell |
| OUT | out | follower output into 5 pF |

## Operating point

At tt and 1.5 V the folding nodes sit 88 mV above the vdsat of the sinks (0.31 V), and the top
sources have 0.16 V above their vdsat (0.53 V). The supply current is 49 µA at tt, the bias diode
included.

Noise was the budget that shaped the sizes. The input pair sets a floor near kT/C of the load,
and the induced gate noise of the pair adds about half as much again. The folding sinks and the
top sources are therefore long and run at a high vdsat, so that their gm stays well below that of
the pair.

## Results

Schematic, bias from a gd_bias instance, from the buf_ac and noise benches.

| figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| bias current into IB (µA) | 4.90 | 4.08 | 6.34 |
| phase margin, pm_deg (deg) | 82.5 | 82.8 | 82.0 |
| DC loop gain, a0_db (dB) | 81.4 | 80.5 | 82.0 |
| unity-gain frequency, ugf_mhz (MHz) | 5.67 | 5.16 | 6.36 |
| CMRR, cmrr_db (dB) | 125 | 129 | 119 |
| supply current, ibuf_ua (µA) | 48.8 | 40.4 | 63.4 |
| V_SG of the pair at 1.93 V input (mV) | 600 | 683 | 502 |
| V_SD of the tail at 1.93 V input (mV) | 770 | 687 | 1168 |
| headroom_mv, least V_SD − vdsat of tail and pair at 1.93 V (mV) | 566 | 505 | 927 |
| buffer output noise at 70 C, buf_uv (µV rms) | 52.9 | 53.2 | 52.7 |
| held output noise at 70 C, vn_uv (µV rms) | 61.2 | 60.8 | 61.9 |

ss_cold and ff_hot change process, supply, temperature and the bias current together. The
CMRR is the systematic figure without mismatch. The noise bench runs each corner at 70 C.

A DC sweep of the follower gives an output error below 0.04 mV from 1.5 V to 2.2 V at every
corner. At 0.5 V the error is 0.26 mV at tt and 0.88 mV at ff_hot, where the folding sinks leave
saturation. This range only occurs during tracking from Vrefl. The crossings ff_cold (3.3 V, 0 C)
and ss_hot (3.3 V, 70 C) give a phase margin of 82 deg to 83 deg, an A0 of 81 dB and at least
543 mV of headroom.

## Design failures

The first sizing had 20 µA folding sinks at L = 2 µm and 10 µA cascode branches. In the local
noise run of the follower at tt it gave 54.7 µV rms at 27 C, and 58.9 µV at ff_hot. This is
above the 55 µV block budget once scaled to 70 C. The sinks (thermal and flicker noise) added
nearly as much as the input pair. The cascode branches were cut to 5 µA, and the sinks were made 15 µA at L = 4 µm
and the top sources 2 µm by 4 µm. That gives 49 µV at 27 C and 53 µV at 70 C.

With `vcn` from a 0.5 µm by 4 µm diode the folding nodes sat at 0.64 V, which put the output floor
near 0.8 V (tt operating point). A 0.5 µm by 1 µm diode took them to 0.22 V, below the sinks'
vdsat. A length of 2.5 µm leaves 70 mV to 110 mV of margin from ss_cold to ff_hot.

With `vcp` from a 1 µm by 2 µm diode the top sources were in triode at ff_hot (V_SD 0.45 V
against a vdsat of 0.52 V). A 0.8 µm diode still left them at the edge at tt. The diode is now
0.5 µm by 2 µm.

Narrower input pairs (40 µm to 80 µm) were tried in the same noise run. The induced gate noise of
the pair did not change with gate area and the thermal noise rose slightly, so the pair stayed at
100 µm.
