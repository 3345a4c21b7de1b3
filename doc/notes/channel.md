# Whole-channel simulation notes

## Operating point with floating nodes

The first track run at tt stopped with "Transient op failed, timestep too small". With SHT low at
t = 0 the hold nodes float, and neither gmin nor source stepping converged, with or without the
trim array and the pad diodes (op-only runs of each variant). The track, trim, settle and power
decks set rshunt=1e12 for that reason.

A shunt or the default gmin of 1e-12 S drains about 2 pA from a hold node at 1.9 V, which is the
size of the leakage that the droop row measures. With only its lost vectors mended, the droop
bench read 20 µV to 25 µV at every corner, nearly flat in temperature, which is the simulator's
current and not the circuit's. The droop deck therefore sets gmin=1e-15 and no rshunt, and holds
both hold nodes at Vrefl (where they start tracking) with `.ic` during the operating point. ngspice
releases an `.ic` node when the transient starts, so the hold nodes then move only with the
circuit. The shunts left are then 1.9 fA a junction, about five hundred times below the 1 pA that
leaks at ff_hot. While gd_sh and gd_buf were schematics, the droop deck also printed the current
of every device on each hold node and stopped when their sum missed C_H dV/dt by more than 0.01 pA
plus a tenth of the largest current. At ff_hot they agreed to within 0.013 pA, and at tt and
ss_cold, where the device currents are below 3 fA, the drift was set by the shunts and the
integration rather than by the circuit. The devices of an extracted cell are renumbered and cannot
be named in a deck, so with the blocks drawn the deck prints the drift and the held levels only.
That gmin does not set the figure was checked on the drawn gd_sh instead, where gmin of 1e-16 and
1e-17 moved the droop by less than 0.02 nV at tt and ff_hot (gd_sh notes).

The start-up deck's running reference keeps every phase low, so the sensor pins float as well as
the hold nodes. Its operating point failed gmin and source stepping and fell back to a transient
one, which signoff notes as a possibly unsettled node. It now holds DP, DN and both hold nodes at
ground with `.ic`, with gmin=1e-15 and no rshunt, and the operating point converges by gmin
stepping at every corner. The case with the references present before the supply started from
VREFH at 2.5 V with VDD at ground, whose operating point also fell back at ss_cold. The references
now rise in the first 0.1 µs of that run, so it starts from ground like the others.

In the track, trim, settle and power decks rshunt=1e12 stays. A hold node loses at most about
0.8 µV to it in the 2 µs from the start of the hold to the read instant of the track and trim
benches, the same on both sides to within the voltage difference. The settle figure is read on
driven nodes, and the power figure sees picoamperes against microamperes.

The estimate was checked with one track run at tt (schematic, 22 Dec 2026, `signoff sim
signoff/gabdiv.toml track --corner tt` in a copy with rshunt=1e14, a hundred times less drain).
Eight of the nine sensor points converged, and their held outputs moved by at most 3.4 µV against
the run with rshunt=1e12 (2.2 µV on the DP side, 3.4 µV on the DN side at 250/150 pF), which
includes the spread of a different time-step history. That is under 0.3 % of the tracking margin.
The ninth point (200/100 pF) stopped at its operating point with "timestep too small" in a pad
diode, as did two of the five mismatch samples, so rshunt=1e12 stays.

## Run time and tolerance

With abstol=1e-14, vntol=1e-7 and chgtol=1e-17 one short cycle of the channel ran past 500 s at
tt. With the default abstol, vntol and chgtol and gear at reltol=1e-4, 4 µs of the same cycle took
6 s. The decks use the relaxed set.

`make convergence` runs the track, trim, settle and droop benches at tt, without mismatch
samples, at their reltol of 1e-4 and in a copy of the sources at 1e-5, and passes a row when the
tighter run moves its figure by less than a tenth of the margin that the normal run leaves. The
reltol is set once for every deck in the spice options of each configuration, and the copy
tightens it there. Its run of 23 Dec 2026 on commit 9fd1439, with every block extracted, the
CREF snubber and the short cycle's 20 ns step limit, took 40 min on 8 cores shared with the trim
sweep and passed every row:

| bench | row | limit | reltol 1e-4 | reltol 1e-5 | shift | margin / 10 |
|---|---|---|---|---|---|---|
| track | function_typ | 10 mV | 0.2272 | 0.2271 | −0.0001 | 0.977 |
| track | function | 20 mV | 0.2272 | 0.2271 | −0.0001 | 1.98 |
| track | tracking | 1.5 mV | 0.0945 | 0.0898 | −0.0047 | 0.141 |
| trim | zero_trim | 0.6 mV | 0.3105 | 0.3101 | −0.0004 | 0.0289 |
| settle | settle | 50 µV | 5.6764 | 5.6774 | +0.0010 | 4.43 |
| droop | droop | 100 µV | 0.08956 | 0.09864 | +0.00908 | 9.99 |

The 20 ns step therefore stands on this check. The run before it, on commit 674abe6 with
gd_switches and gd_trim extracted and the 5 ns step limit, took 19 min on 8 cores and passed
every row:

| bench | row | limit | reltol 1e-4 | reltol 1e-5 | shift | margin / 10 |
|---|---|---|---|---|---|---|
| track | function_typ | 10 mV | 0.305 | 0.3015 | −0.0035 | 0.97 |
| track | function | 20 mV | 0.305 | 0.3015 | −0.0035 | 1.97 |
| track | tracking | 1.5 mV | 0.073 | 0.076 | +0.003 | 0.143 |
| trim | zero_trim | 0.6 mV | 0.3081 | 0.3100 | +0.0019 | 0.0292 |
| settle | settle | 50 µV | 5.2821 | 5.2824 | +0.0003 | 4.47 |
| droop | droop | 100 µV | 0.017389 | 0.015043 | −0.00235 | 10 |

The run before it, with the 10 ns step limit (22 Dec 2026), passed every row with shifts of
+1.6 µV on tracking and +1.3 µV on zero_trim.
An earlier run on the schematic (every block from its schematic, no step limit) passed every row
as well, with shifts of −1.2 µV on tracking and −0.9 µV on zero_trim. The check ran at tt only. At
ss_cold zero_trim leaves a margin of about 0.27 mV, so a tenth is 27 µV, and the shift at tt
(1.3 µV) is well inside it, but the other corners have not been run at 1e-5.

## Time step at the sampling edge

With gd_switches and gd_trim simulated from their extracted layouts, the first whole `signoff
run` (22 Dec 2026) stopped one trim point at ss_cold (154/146 pF, trim code −30) at 13.1 µs, the
falling edge of SHB in phase N, with "timestep too small" in the pad diode of DP. The same deck ran
through with a 10 ns limit on the time step, and also with trapezoidal integration, and it stopped
again with gear at maxord=2. The short cycle of the track and trim benches therefore holds the
step to 10 ns. The cycle took 24.7 s on one core with the limit against about 26 s without it, and
the new whole run is in the README and its convergence check under Run time and tolerance.

After the phase edges were written as parameters of the timing file and the shared options moved
into the configuration, the next whole run stopped another trim point at ss_cold (146/154 pF, trim
code 29) at 5.305 µs, the end of the opening edge of S2, with "timestep too small" in the pad diode
of VREFH. The waveforms of the timing file had not changed (every phase matched the earlier file
within 3e-13 V), so the time steps had only taken another path. The same deck ran through with a
5 ns limit, with abstol=1e-13 and with gmin=1e-13, and the three held outputs agreed within 4 µV.
The 5 ns limit costs the least (27.0 s against 22.9 s for a cycle that passed at 10 ns, and
40.4 s with the tighter abstol), so the short cycle now holds the step to 5 ns. The convergence
check above was made again with it.

A trim search at ss_cold off the bench's grid then stopped at the opening edge of S4 (13.3 µs)
in the same way, with the 5 ns limit, so the limit had only moved the failures. The cause is the
CREF pin. While S2 and S4 are both open, its on-chip 0.31 pF and the reference capacitor's 1 nH
lead form a 9 GHz tank that only the capacitor's 0.1 Ω damps (q of about 570). A run of 145.15/
154.85 pF with code 37 at ss_cold showed CREF ringing by ±2 mV to ±4 mV at 9 GHz after S2 opened,
coupled into VDD through the pad diode at about 0.1 mV. The steps fell to 2.4 ps, and at the
breakpoint of the end of the S2 edge the Newton iteration of the pad diodes on VDD no longer
converged. More iterations (itl4 of 50 and 100) and first-order integration did not help. The
VDD pin also lacked the pad and wire estimates that every other pin carries, but adding them alone
left one failure in 37 codes at that imbalance with a 20 ns limit.

The top cell now damps the pin with a snubber of about 50 Ω (rppd) and 1 pF (cap_cmim) from CREF
to VSS, which takes the tank's q to about 1, and VDD carries its pad and wire estimates. C_node of
CREF rises to 1.29 pF, which the equation and the model take from the node-capacitance run. With
both, the short cycle at the 20 ns limit ran every code from 0 to +63 at −9.7 pF at ss_cold and
every code from −63 to 0 at +5.3 pF at ff_hot without a failure (128 runs, the cells of the model
bench of 23 Dec 2026 with gd_switches and gd_trim extracted), where the unchanged channel had
failed at one of the first twelve codes. The cycle took about 21 s with three runs side by side,
against about 28 s before. The short cycle is held to 20 ns again, and `make trim-sweep` keeps
the sweep over every code at both corners as a record.

With every block extracted (while the cells still carried the per-layer nofill markers that
changed their extracted capacitance, layout notes), the droop deck at ff_hot stopped at 3.716 µs, in a quiet stretch of
the division where every node had settled and the step had reached its 50 ns maximum, again with
"timestep too small" in the pad diode of VREFH. The deck runs with gmin of 1e-15 (see Operating
point with floating nodes). The same deck ran through with gmin of 1e-14, without the VDD pad
estimate, without the CREF snubber, or with the step held to 20 ns, so the failure follows the
path of the time steps and not a state of the circuit. The droop deck now holds its step to 20 ns
like the short cycle.

## Plot-local vectors

Vectors made by let and meas belong to the plot of their analysis, so they were gone after the
next reset and tran in the start-up deck. Values that later runs need are now kept as control
variables (set name = "$&vector"). The droop deck had the same fault: the drifts of the first
sensor setting were out of scope after the swapped run, so droop_uv was never set and the row gave
no value at any corner. It now keeps each drift as a control variable before the next run.

## Resolution of the read outputs

echo prints six significant digits, so the held outputs that the track and trim benches read came
in 10 µV steps, and a measure keeps seven. The benches now read each output twice, first directly
and then as the remainder against that first reading, add the two and print the sum with twelve
digits. The droop deck reads each drift the same way, against its first reading. The settle deck read
its nodes directly and printed 5, 5 and 8 µV at tt, ss_cold and ff_hot, whole microvolts from the
seven digits of meas. It now reads each node against its final value and gives 5.30, 5.36 and
8.85 µV.

## Start-up time and its sign

The start-up deck clamped a negative time to zero, so it printed 0 µs at every corner and hid how
early the current settles. It now prints the signed time from VDD at 90 % to the last instant that
the reference current is outside its 5 % band, and VDD at that instant. When the band is never
reached the instant is the end of the run, which the bench reports as 1000 µs.
