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
at all three corners. A wider NMOS makes the held error fall with the input, and a wider PMOS makes
it rise. In the sweep (Wn from 0.5 µm to 2 µm, Wp from 0.5 µm to 4 µm) only Wp/Wn of 6 and more
exceeded the budget at tt.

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
1.93 V. Each input is an ideal source behind 50 Ω with 200 pF on IN, steps from Vrefl at 3.1 µs and
returns to Vrefl at 5.4 µs. SHT and SHB come from the phase-P clocks of the timing file (5 ns edges
through 50 Ω). HOLD carries 30 fF for the buffer gate and its wire.

| figure | definition |
|---|---|
| dv_1v15_mv, dv_1v50_mv, dv_1v93_mv | V(HOLD) 2 µs into the hold minus V(IN) at the falling edge of SHB |
| step_spread_mv | largest minus smallest of the three |
| leak_pa | worst drift of HOLD from 1 µs to 21 µs of hold, with IN at Vrefl, times C_H |
| ch_pf | C_H measured at HOLD by an ac run on a fourth copy in hold |
| ktc_uv | √(kT/C_H) at the corner temperature |

The bench stops without printing figures when any measure finds nothing.

## Results

Schematic, no mismatch.

| corner | dv_1v15_mv | dv_1v50_mv | dv_1v93_mv | step_spread_mv | leak_pa | ch_pf | ktc_uv |
|---|---|---|---|---|---|---|---|
| tt | 0.2137 | 0.2077 | 0.1984 | 0.0153 | 0.010 | 5.002 | 28.8 |
| ss_cold | 0.1869 | 0.1729 | 0.1488 | 0.0381 | 0.002 | 5.500 | 26.2 |
| ff_hot | 0.2931 | 0.2967 | 0.3015 | 0.0084 | 0.970 | 4.504 | 32.4 |

The common offset of about 0.2 mV to 0.3 mV comes from the bottom switch and does not depend on the
signal. The leakage at ff_hot is largest with HOLD at 1.15 V, where the PMOS drain junction has its
largest reverse bias. A run at ss_cold with reltol = 1e-5 moved step_spread_mv by 3 µV, a tenth of
the margin being 26 µV. A manual run of the fast and hot crossing at 3.3 V gave a spread of
0.016 mV and 0.44 pA.

## Design notes

**Leak read from gmin.** The first transient of sh_step at tt showed HOLD drifting by 2.3 pA
at 1.15 V and 3.8 pA at 1.93 V, although a DC sweep of the same cell in hold drew under 0.01 pA. The
drift was proportional to V(HOLD) and matched 2 pS, which is the simulator's gmin of 1e-12 S on two
junctions. The bench sets gmin = 1e-15, and the drift then agreed with the DC current at every
corner. The droop bench will see the same 2 pS unless it does the same.

**Measure resolution.** A meas result keeps about seven significant digits, so V(HOLD) read
directly in the first sh_step run at tt had a resolution of 1 µV and leak_pa came in steps of
0.25 pA. The bench now measures the deviation of HOLD and IN from their nominal level.

**Figures lost between plots.** In the first version of the bench, the op and ac runs for C_H came
after the transient and made new plots, so the figures that combined both came out empty. The op
and ac now run first and pass C_H and the temperature on as shell variables.
