# Gabdiv charge-division readout macro

Gabdiv reads the differential capacitive pressure sensor of a wearable blood-pressure patch. It
measures each sensor capacitor, C_D+ and C_D− (50 pF to 250 pF, 150 pF at zero pressure), by
charge division against an external 125 pF reference capacitor C_ref, holds the two divided
voltages and buffers them into the 5 pF inputs of the patch SoC's ADC. The ADC reads
ΔV = V(D−) − V(D+). The macro is built on IHP SG13G2 with sg13_hv devices and runs from 3.3 V to
3.6 V and from 0 °C to 70 °C.

## Functions

In each half of the measurement cycle, C_ref is charged to Vrefh while the sensor pin is clamped to
Vrefl. The two are then joined, and the node settles at

    V = (Vrefh·C_R + Vrefl·C_X) / (C_R + C_X)

where C_R is C_ref plus the CREF pin's on-chip capacitance and C_X is the sensor capacitor plus
the sensor's electrode coupling C_DP (2 pF), the trim and the sensor pin's on-chip capacitance.
With Vrefh = 2.5 V and Vrefl = 0.5 V, V is 1.87 V at 50 pF and 1.15 V at 250 pF. A bottom-plate
sample-and-hold takes V onto a 5 pF hold capacitor, and a unity-gain buffer drives it to the ADC
until the same side is measured again.

The sensor pin that is not being measured is clamped to Vrefl by its own reset switch, so the
coupling C_DP precharges like C_D and becomes a fixed part of C_X. The reset switches S1, S3 and S5
open at fixed node voltages and carry half-size antiphase dummies, so their residual charge does
not depend on the sensor. A 7-bit sign-magnitude capacitor trim adds up to 63 steps of 0.25 pF to
one sensor pin, and nulls ΔV at zero pressure. The method follows "New Trends in Evaluation of the
Sensors Output" (Pavlik, Haze and Vrba, in Robotics, Automation and Control, I-Tech, 2008),
sections 2.1 to 2.6.

```
 VREFH ──S1──┬── CREF ── C_ref (ext)
             ├──S2──┬── DP ── C_D+ ── S/H P (C_H 5 pF) ── buffer P ── OUTP ── 5 pF
             │  VREFL──S3┘   └─ trim half P
             └──S4──┬── DN ── C_D− ── S/H N (C_H 5 pF) ── buffer N ── OUTN ── 5 pF
                VREFL──S5┘   └─ trim half N
 gd_bias ── IBP, IBN ──> buffers     T0..T6 ──> gd_trim     S1..S5, SHT/SHB ──> switches, S/H
```

| block | function | view in the figures below |
|---|---|---|
| gd_switches | S1 to S5, CMOS transmission gates with local drivers, dummies on S1, S3 and S5 | extracted layout (C only) |
| gd_sh | bottom-plate sample-and-hold, one 5 pF cap_cmim per side | extracted layout (C only) |
| gd_buf | PMOS-input folded-cascode follower, 20 µA tail, 2 pF on its output, one per side, output pulled to VSS in power-down | extracted layout (C only) |
| gd_bias | beta multiplier with start-up, two 5 µA outputs, off in power-down | extracted layout (C only) |
| gd_trim | two 6-bit halves of 0.25 pF cap_cmim units and a sign bit | extracted layout (C only) |

The top cell adds the pad protection (2 kV diodes to each rail on VREFH, VREFL, CREF, DP and DN),
a snubber of about 50 Ω and 1 pF from CREF to VSS, and estimates of the pads and of the wiring from
the pads to the blocks and between them. The snubber damps the tank that the CREF pin's on-chip
capacitance forms with the inductance of C_ref's leads while S2 and S4 are open, which otherwise
rings at about 9 GHz after every division. Each buffer carries a 2 pF capacitor on its output, so
it keeps its phase margin when the ADC disconnects between samples and needs no minimum load.

## Pins

| pin | direction | function |
|---|---|---|
| VDD, VSS | supply | 3.3 V to 3.6 V, ground |
| VREFH, VREFL | in | 2.5 V and 0.5 V references |
| CREF | analog | external 125 pF reference capacitor |
| DP, DN | analog | sensor electrodes D+ and D− |
| S1 to S5 | in | switch phases, VDD-level CMOS, high closes the switch |
| SHT_P, SHT_N | in | track switch of each S/H, high tracks |
| SHB_P, SHB_N | in | bottom-plate switch of each S/H, high grounds the bottom plate |
| T0 to T5 | in | trim magnitude, LSB 0.25 pF, static |
| T6 | in | trim sign, low adds the trim to DP and high to DN, static |
| OUTP, OUTN | out | buffered held V(D+) and V(D−), into 5 pF each; at VSS while EN is low |
| EN | in | enable, VDD-level CMOS, high runs the macro and low powers it down |

## Measurement cycle

One 50 µs cycle measures D+ in phase P, which starts at t0 = 0, and D− in phase N, which starts at
t0 = 25 µs. Each phase runs the same sequence on its own switches.

| time from t0 | event |
|---|---|
| 0 | SHT_x rises: the hold capacitor tracks its pin, which S3 (S5) holds at Vrefl |
| 0.1 µs | S1 closes: C_ref charges to Vrefh |
| 3.0 µs | S1 and S3 (S5) open |
| 3.1 µs | S2 (S4) closes: charge division |
| 5.1 µs | SHB_x falls: the bottom plate of C_H opens, which is the sampling instant |
| 5.15 µs | SHT_x falls: the top-plate switch opens |
| 5.2 µs | SHB_x rises: side x holds |
| 5.3 µs | S2 (S4) opens |
| 5.4 µs | S3 (S5) closes and clamps the pin to Vrefl until its next division |

Each output is held from 5.2 µs of its phase until the start of its next phase, 44.8 µs in all,
and the ADC reads it from 6 µs to 26 µs of the phase. During tracking the output follows the pin
from Vrefl up and is not valid. The phase clocks are VDD-level CMOS, and every figure below was
taken with 5 ns edges through 50 Ω. The benches that read the outputs (track, trim and the model
bench) run a short cycle with phase N at 8 µs and read each output 2 µs into its hold.

## Zero trim

The trim is set once in production at zero pressure. The procedure (`python3 -m gabdiv.trim`
against the transistors, or the same function against a tester) measures ΔV at code 0, then at the
probe code that the nominal step (0.781 mV per LSB, from the equation with the 0.25 pF unit, the
nominal C_ref and the datasheet's node capacitance) predicts, at least 32 codes out on the side that
opposes the offset. The secant through the two gives the step, the code follows from the probe's
own reading, and the procedure applies it, measures again and tries the neighbouring code on the
other side of zero, keeping the better of the two. It takes four measurements at most. Positive
codes add capacitance to DP, which raises ΔV. Because the probe lands within a few codes of the
answer, the curvature of the trim near the ends of its range no longer moves the computed code, and
the procedure lands on the best code from −63 to +63 at every capacitor corner and mismatch sample
that its tests try (1.2 pF to 1.8 pF of asymmetry at 0.9 and 1.1 of the nominal unit, and parts
whose best code is ±62 or ±63).

| trim | value |
|---|---|
| codes | −63 to +63, sign-magnitude on T6 and T0 to T5 |
| LSB | 0.25 pF nominal, 246.6 fF at tt, 271.6 fF at ss_cold and 221.7 fF at ff_hot (extracted gd_trim, model bench) |
| ΔV per LSB at zero pressure | 0.68 mV (ff_hot) to 0.86 mV (ss_cold), as measured by the procedure |
| range | ±15.75 pF nominal, ±13.97 pF at cap bcs, for the ±12 pF imbalance of the specification |
| readings a code, on a tester | 23 |

**Averaging.** A ΔV reading carries about 80 µV rms of noise, √2 times the model's 56.8 µV of one
output (an estimate, because ngspice's transient has no noise). The procedure takes the number of
readings to average at each code as an argument. A tester must use 23. The residual that the
procedure prints is subtracted by the SoC as its digital fine offset, so its error adds straight to
the zero, and 23 readings hold it within 50 µV at 99.7 %, below the trimmed zero's own drift over
temperature. The choice between two neighbouring codes needs fewer: from 12 readings on, a wrong
choice that costs more than 0.1 mV is rarer than 0.15 %. 23 readings at four codes take 92 cycles,
under 5 ms. The simulations use one reading, since their ΔV carries no noise.

**Range.** At cap bcs the 63 codes add 13.97 pF. With the specification's ±12 pF imbalance,
1.97 pF are left, about 9 LSB or 6 mV of ΔV offset of the adverse sign at ff_hot, where one LSB
moves ΔV by 0.63 mV to 0.72 mV near code 60. Past an offset of about 6.5 mV at that corner and
imbalance, even code 63 leaves more than 0.6 mV. The 30-sample mismatch record gives a ΔV offset
spread of σ = 1.94 mV, so a part whose offset is adverse and beyond 3.3σ cannot be trimmed to the
specification's residual at full imbalance at cap bcs.

## Trimmed zero over temperature

The trim is set once at 27 °C and the patch is then worn warm. At a corner the P and N paths are
alike and almost every temperature term cancels, so the trimmed zero moves with mismatch, chiefly
through the two buffers' offsets. `make drift` trims each of the five fixed-seed mismatch samples at
tt at 27 °C with the procedure above, keeps the code, and reads ΔV at zero pressure at 0 °C and
70 °C at −12, 0 and +12 pF of imbalance, with every block extracted (the drift record, which names
its commit).

| figure | limit | worst of five samples |
|---|---|---|
| residual zero with the 27 °C code, 0 °C to 70 °C | ≤ 0.6 mV | 0.381 mV (sample 1, 0 pF, 0 °C) |
| drift from the 27 °C residual, 0 °C | | −37.7 µV (sample 4, −12 pF) |
| drift from the 27 °C residual, 70 °C | | +55.6 µV (sample 4, −12 pF) |

The procedure prints the residual that its code leaves, and the SoC stores it and subtracts it from
every ΔV as a digital fine offset. What remains of the zero is then the drift alone, at most
55.6 µV over the five samples, plus the error of the stored residual (within 50 µV at 99.7 % with
23 readings a code). The drift of a sample is nearly the same at every imbalance, so it belongs to
the sample's followers and not to the trim.

## Power-down

EN low turns the macro off between measurements. gd_bias then holds its gates at the rails and
cuts its start-up pull-up, each buffer's bias node goes to VDD, and each output is pulled to VSS
through a small nmos, so that the ADC input is defined. The phase pins must be low while EN is low,
and the trim pins keep their code. EN rising restarts the bias from its own edge, whether the
supply has just ramped or has been up all along, and a cycle may start 10 µs after EN rises.

| figure | limit | tt | ss_cold | ff_hot | source |
|---|---|---|---|---|---|
| VDD current with EN low (pd_current) | ≤ 100 nA | 0.070 nA | 0.047 nA | 1.73 nA | CI, power_down deck |
| \|ΔV of a cycle 10 µs after EN rises − ΔV of a running cycle\| (wake_error), 100/200 pF | ≤ 50 µV | 0.11 µV | 0.006 µV | 2.7 µV | CI, wake bench |
| first cycle after EN fell during a hold, against a running cycle | | 1.9 µV | 0.8 µV | 0.2 µV | make modes |
| worst of three cycles with EN toggled every 32 µs | | 2.4 µV | 1.5 µV | 1.4 µV | make modes |
| highest output at the end of a 6.5 µs power-down | | 0.024 mV | 0.023 mV | 0.031 mV | make modes |
| cycle after EN rose 3 µs after a 1 µs supply ramp with EN low | | 2.3 µV | 0.1 µV | 0.3 µV | make modes |
| VDD energy of the 10 µs wake-up | | 3.47 nJ | 2.90 nJ | 4.89 nJ | make modes |
| VDD energy of one whole 50 µs cycle after it | | 16.7 nJ | 13.9 nJ | 24.0 nJ | make modes |
| average VDD power at 250 measurements a second | | 5.06 µW | 4.21 µW | 7.25 µW | make modes |

Every figure comes from the channel with every block extracted. The CI rows come from the clean-clone
run named under Characteristics and the others from `make modes` (the mode-change record, which
names its commit). EN toggled every 32 µs is the fastest rate that the 10 µs wake-up allows with
the short cycle of the benches: 10 µs awake before a 16 µs cycle, and 6.5 µs asleep. The average
power takes a 10 µs wake-up and one whole cycle for each measurement and the macro asleep for the
rest, with the current asleep of the energy run, which includes that run's 1 TΩ node shunts (about
2 nA) and so bounds the power-down current from above. The wake-up is not what limits a measurement:
with 0.3 µs from EN to the cycle, ΔV moved by under 2 µV on the schematic at tt, because the
buffers settle for 5 µs before the first hold in any case.

## Ratiometric evaluation

The SoC can remove C_ref from its result. From each held voltage it forms

    r = (Vrefh − V) / (V − Vrefl) = C_X / C_R

and then

    q = (r− − r+) / (r− + r+ − 2·r_a),   r_a = C_a / C_R

where r+ belongs to OUTP and r− to OUTN, C_a = C_DP + C_node is the capacitance common to both
sides (2 pF of sensor coupling and the 5.91 pF DP or DN pin of the Characteristics, 7.91 pF) and
C_R is the nominal C_ref with the CREF pin, 126.31 pF. q is exactly (C_D− − C_D+)/(C_D− + C_D+), so
for a differential parallel-plate pair C± = C0/(1 ∓ u) it is −u, and C_ref enters only through the
small term r_a. The ADC must therefore read VREFH and VREFL as well as the outputs, or be
ratiometric to them. `gabdiv/ratio.py` is the reference computation for the SoC, with tests of
known answers.

| figure | tt | ss_cold | ff_hot | source |
|---|---|---|---|---|
| worst q error over the nine track points, % of full scale (\|q\| = 0.4) | 0.012 | 0.016 | 0.005 | track runs of the CI run |
| same, with the datasheet's C_a and C_R in place of the run's node capacitance, before a gain calibration | 0.014 | 0.65 | 0.64 | track runs of the CI run |
| q moves with C_ref 5 % low / 5 % high, % of full scale | 0.488 / 0.492 | 0.519 / 0.523 | 0.457 / 0.461 | model records |
| ΔV moves with C_ref 5 % low / 5 % high | 3.28 / 3.52 mV | 3.22 / 3.45 mV | 3.35 / 3.58 mV | model records |
| parallel-plate pair, u = ±0.4, C_ref ±5 %, after zero and gain calibration | 0.016 % | 0.017 % | 0.015 % | model records |

The track rows are the ratio record of the track runs, made by `python3 -m gabdiv.ratio` from the
track folders of the clean-clone CI run named under Characteristics (`make ratio` makes it from
the last local run). With the datasheet's C_a at ss_cold and ff_hot the error is proportional to
q, a gain error of about 1 % of reading that the patch's gain calibration removes. The model rows
evaluate the channel model over C_D+ and C_D− from 50 pF to 250 pF with the
parameters of `make records` (the model records name their commit, which is older than the
power-down devices; the model's block runs do not include them). A 5 % error in C_ref moves q by
about 0.5 % of full scale, almost all of it a gain that the patch's calibration removes, where ΔV
alone moves by about 3.4 mV. With the datasheet's C_a at every corner, the calibrated pair keeps
up to 0.037 % at ss_cold and ff_hot, because the pin capacitance moves by about ±0.5 pF over the
corners.

## Output acquisition and supply rejection

A SAR ADC joins its sampling capacitor to the output. In the acquisition bench, a 5 pF capacitor
precharged to VSS joins a held OUTP through 250 Ω, and the time for OUTP to settle within 10 µV is
measured. The same bench gives the held outputs' rejection of VDD ripple by AC analysis with both
sides holding.

| figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| held level | 1.340 V | 1.340 V | 1.342 V |
| settling within 10 µV after the join | 1.11 µs | 1.29 µs | 0.91 µs |
| dip at the join | 547 mV | 539 mV | 556 mV |
| VDD rejection, 1 kHz | 59.3 dB | 60.1 dB | 58.3 dB |
| VDD rejection, least from 100 Hz to 100 kHz | 59.3 dB | 60.1 dB | 58.2 dB |
| VDD rejection, 1 MHz | 56.3 dB | 56.6 dB | 56.0 dB |

The figures come from `make modes` with every block extracted (the mode-change record). The ADC
should sample for at least the settling time of its corner after it joins, or join for longer.

## Operating conditions

| parameter | min | typ | max | unit |
|---|---|---|---|---|
| VDD | 3.3 | 3.3 | 3.6 | V |
| temperature | 0 | 27 | 70 | °C |
| VREFH | | 2.5 | | V |
| VREFL | | 0.5 | | V |
| C_ref, external | | 125 | | pF |
| C_D+, C_D− | 50 | 150 | 250 | pF |
| ADC load on OUTP, OUTN | | 5 | | pF |

VREFH and VREFL must never exceed VDD by more than 0.3 V, at power-up too, or the pad diodes and the
p+ junction of S1 conduct into VDD. The references must therefore ramp with VDD or after it. The
start-up bench, with the references raised ahead of VDD, drew a peak of 81 mA to 84 mA from VREFH
over the three corners.

The 3.3 V floor keeps the buffer's input pair saturated at the top of the range when slow and cold.

## Characteristics

The figures come from the whole `signoff run` of every configuration in the clean-clone `.ci/run`
of commit 8adc366 (24 December 2026), which ended SIGNOFF PASS on all six configurations, with the
same figures as the runs of commits 8829527 and dcc49a8 before it. The corners are
tt (3.3 V, 27 °C), ss_cold (MOS ss, 3.3 V, 0 °C, resistors, capacitors and bipolars wcs) and ff_hot
(MOS ff, 3.6 V, 70 °C, bcs). Every block of the channel is simulated from its extracted layout
(capacitance only), with the pad and between-block wiring from the top cell's estimates. The
mismatch rows draw five fixed-seed samples at tt. The rows of gd_switches, gd_trim, gd_sh, gd_buf
and gd_bias come from each drawn cell's own configuration, with its neighbours as schematics.

| figure | limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| supply power | ≤ 0.8 mW | 0.348 mW |  |  |
| worst \|held output − equation\| | ≤ 10 mV at tt, ≤ 20 mV | 0.226 mV | 0.206 mV | 0.292 mV |
| tracking error of ΔV, 50 pF to 250 pF, with the corner's node capacitance | ±1.5 mV | 0.0936 mV | 0.106 mV | 0.0621 mV |
| tracking error, five mismatch samples | ±1.5 mV | 0.070 mV to 0.120 mV |  |  |
| residual zero after trim, at −12, −8, 0, +8 and +12 pF | ≤ 0.6 mV | 0.310 mV | 0.332 mV | 0.022 mV |
| residual zero after trim, −12 pF to +12 pF in 0.1 pF steps (model records) | ≤ 0.6 mV | 0.396 mV | 0.427 mV | 0.344 mV |
| residual zero at the same five imbalances, five mismatch samples | ≤ 0.6 mV | 0.275 mV to 0.354 mV |  |  |
| hold droop over 20 µs | ≤ 100 µV | 0.103 µV | 0.017 µV | 1.53 µV |
| division settling 1 µs after S2 (S4) closes, 250 pF | ≤ 50 µV | 5.68 µV | 5.74 µV | 6.91 µV |
| buffer phase margin into 5 pF | ≥ 60° | 83.3° | 83.6° | 82.8° |
| buffer phase margin, worst of 5 pF, 2 pF, 1 pF and no ADC (gd_buf) | ≥ 60° | 70.4° | 72.1° | 68.3° |
| output noise at 70 °C, estimate | ≤ 80 µV rms | 54.6 µV | 53.6 µV | 55.9 µV |
| bias start-up after VDD reaches 90 % | ≤ 20 µs | −0.24 µs | 0.10 µs | −0.25 µs |
| bias start-up of gd_bias alone with its buffer loads | ≤ 20 µs | 0.11 µs | 0.12 µs | 0.11 µs |
| bias sink current of gd_bias | bands of 4 % | 5.01 µA | 4.17 µA | 6.47 µA |
| model ΔV against transistors, five points | ≤ 0.3 mV | 0.0101 mV |  |  |
| model ΔV against transistors, two trimmed points | ≤ 0.05 mV | 0.0014 mV |  |  |
| model kT/C_H | ≤ 33 µV | 28.7 µV |  |  |
| closing charge of S2 or S4 as tracking error (gd_switches) | ≤ 0.15 mV | 0.046 mV | 0.041 mV | 0.023 mV |
| worst trim step error (gd_trim) | ≤ 0.18 LSB | 0.072 LSB | 0.065 LSB | 0.080 LSB |
| hold droop of gd_sh alone | ≤ 100 µV | 0.028 µV | 0.005 µV | 1.50 µV |
| held-step spread, 1.15 V to 1.93 V (gd_sh) | ≤ 0.3 mV | 0.034 mV | 0.010 mV | 0.052 mV |
| VDD current with EN low (pd_current, project row) | ≤ 100 nA | 0.070 nA | 0.047 nA | 1.73 nA |
| wake_error (project row), 100/200 pF | ≤ 50 µV | 0.11 µV | 0.006 µV | 2.7 µV |

The function and tracking rows put into the equation each pin's node capacitance, and the trim
capacitance of the code, as the track bench of the same run measures them at its corner (code 0,
zero-pressure level):

| node capacitance | tt | ss_cold | ff_hot |
|---|---|---|---|
| CREF, the snubber's 1 pF included | 1.31 pF | 1.43 pF | 1.19 pF |
| DP | 5.91 pF | 6.43 pF | 5.39 pF |
| DN | 5.91 pF | 6.43 pF | 5.39 pF |

The hold capacitor and the trim units are cap_cmim, so DP and DN move by about ±0.5 pF with the
capacitor corner. With the tt values at ss_cold or ff_hot, the difference from the equation is a
gain error (its size is under Ratiometric evaluation), which the patch's gain calibration removes.

The stretch goals of the specification are met too: tracking within ±0.5 mV and droop under
30 µV, at every corner. Noise is an estimate, because ngspice has no periodic noise analysis: kT/C
of the hold capacitor in hold added in power to the buffer's output noise from 10 Hz to 1 GHz. A
negative start-up time means that the reference current is within 5 % of its running value before
VDD reaches 90 %. The droop at tt and ss_cold is below what the simulator resolves and only says
that the hold leakage is under about 0.01 pA. At ff_hot it comes from gate-induced leakage of the
track switch's PMOS.

The planted faults of the project are each caught in the same run: the start-up switch's drain on
the gate line fails the start-up row, a hold capacitor drawn at a quarter of its area fails the
model_ktc row of the model bench (the model's kT/C_H term), a bottom-plate via left out of two trim
units fails the LVS of gd_trim, an rppd segment of gd_bias drawn short fails its three
bias-current rows, and the start-up pull-up left ungated fails pd_current at every corner (747 nA to
844 nA).

From `make crossings` of 23 Dec 2026 at tt, the bias draws 15.4 µA and the extracted pin loads of
gd_switches are 80.8 fF on CREF and 39.48 fF and 39.49 fF on DP and DN.

## Plots

Held outputs and ΔV along C_D+ + C_D− = 300 pF at tt, the model as lines and the channel's track
run as points:

![held outputs and dV](plot_outputs.png)

Tracking error along the same sweep at each corner, the model as lines and the channel as points:

![tracking error](plot_tracking.png)

Residual zero after the trim procedure against imbalance, from the model records:

![residual zero after trim](plot_zero_trim.png)

`make plots` draws them from the track runs of a signoff run and from the records. These were drawn from the clean-clone CI run of commit 1db19d0, before the power-down devices, whose worst tracking errors differ from those above by under 2 µV at each corner.

## Model

A Python model (gabdiv/model.py) follows each side through its cycle as a charge balance on the
joined node. It takes every parameter from block runs at the corner: the on-chip charge of each pin
over the range, the charge that S2 (S4) takes as it closes, the residues of the S1, S3 and S5
openings, the S/H step and hold leakage with the follower on the hold node, the follower's gain,
common-mode rejection and offset, the buffer noise, the capacitance of every trim code and the
capacitance of each trim bit over the pin's swing. The equations and the benches behind each
parameter are in the channel model notes. The model bench compares the model's ΔV with the
transistors' at (50, 250), (100, 200), (150, 150), (200, 100) and (250, 50) pF with code 0, and at
144/156 pF with code +48 and 158/142 pF with code −63.

| corner | ΔV model − transistors, code 0 | trimmed points | model noise at the corner's temperature | kT/C_H alone |
|---|---|---|---|---|
| tt | 0.0098 mV | 0.0026 mV | 50.8 µV rms | 28.7 µV |
| ss_cold | 0.0146 mV | 0.0003 mV | 47.3 µV rms | 26.2 µV |
| ff_hot | 0.0039 mV | 0.0039 mV | 55.9 µV rms | 32.4 µV |

The model bench runs in CI at tt for the rows model_agree (limit 0.3 mV), model_trim_agree (a
project row, 0.05 mV) and model_ktc (a project row, 33 µV, the hold capacitor's budget). The three
corners above come from `make records` on 23 Dec 2026 with every block extracted, whose commit the
model records name.

### Long records

The records evaluate the model, with the parameters of each corner's model run, where the
transistors would take too long (`make records`, same run as above). The whole tables are in
the model records.

| record | tt | ss_cold | ff_hot | limit |
|---|---|---|---|---|
| tracking error over a 21 × 21 grid of C_D+ and C_D− from 50 pF to 250 pF | 0.104 mV at 220/50 pF | 0.123 mV at 210/50 pF | 0.064 mV at 160/50 pF | 1.5 mV (tracking) |
| residual zero after the trim procedure, imbalance −12 pF to +12 pF in 0.1 pF steps | 0.396 mV at +6.8 pF | 0.427 mV at +6.4 pF | 0.344 mV at +3.0 pF | 0.6 mV (zero_trim) |
| ΔV error with the equation at 125 pF while C_ref is 5 % low | 3.28 mV | 3.22 mV | 3.35 mV | none |
| ΔV error with the equation at 125 pF while C_ref is 5 % high | 3.52 mV | 3.45 mV | 3.58 mV | none |

Every record meets its row's limit. The residual zero of the fine sweep is larger than that of the
five transistor points of the zero_trim row, because its worst imbalance falls about half a trim
step from the nearest code. The C_ref error grows by about 0.33 mV for every 0.5 % and is left for a
later correction of the C_ref tolerance.

## Layout

Every block is drawn by its own klayout.db script from the kit's PCells and passes DRC and LVS in
its own configuration. Every pin lies on its cell's edge, and the kit's fill-exclusion markers
cover the matched and high-impedance parts of each cell. The pin tables are in the layout notes.

| cell | area | transistors in the schematic | other devices |
|---|---|---|---|
| gd_switches | 3542 µm² | 36 | |
| gd_trim | 0.106 mm² | 112 | 126 cap_cmim units |
| gd_sh (two) | 4442 µm² | 7 | one 5 pF cap_cmim |
| gd_buf (two) | 9340 µm² | 22, and six end dummies in the layout | one 2 pF cap_cmim |
| gd_bias | 1806 µm² | 20 | six rppd segments, and two dummy segments in the layout |

The extracted channel holds 302 MOS devices, because Magic extracts every finger as its own device.

![gd_switches](layout_gd_switches.png)

![gd_trim](layout_gd_trim.png)

gd_trim coloured by bit (bit 0 red, 1 blue, 2 green, 3 purple, 4 orange, 5 brown, the spare grey),
the units above and their switch slices along the bottom edge:

![gd_trim by bit](layout_gd_trim_bits.png)

The switch slices of the DP half, bit 5 on the left:

![gd_trim slices](layout_gd_trim_slices.png)

![gd_sh](layout_gd_sh.png)

![gd_buf](layout_gd_buf.png)

![gd_bias](layout_gd_bias.png)
