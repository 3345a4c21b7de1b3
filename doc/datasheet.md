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
| gd_sh | bottom-plate sample-and-hold, one 5 pF cap_cmim per side | schematic with wire estimates |
| gd_buf | PMOS-input folded-cascode follower, 20 µA tail, one per side | schematic with wire estimates |
| gd_bias | beta multiplier with start-up, two 5 µA outputs | schematic with wire estimates |
| gd_trim | two 6-bit halves of 0.25 pF cap_cmim units and a sign bit | extracted layout (C only) |

The top cell adds the pad protection (2 kV diodes to each rail on VREFH, VREFL, CREF, DP and DN),
pad and wire estimates.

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
| OUTP, OUTN | out | buffered held V(D+) and V(D−), into 5 pF each |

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
against the transistors, or the same function against a tester) measures ΔV at code 0 and at a
probe code of magnitude 32 on the side that opposes the offset, takes the sensitivity per LSB as the
measured step over 32, computes the code that nulls ΔV, applies it and measures again, then tries
the neighbouring code on the other side of zero and keeps the better of the two. Positive codes add
capacitance to DP, which raises ΔV. Because the sensitivity is measured, the procedure holds at
every capacitor corner and mismatch sample.

| trim | value |
|---|---|
| codes | −63 to +63, sign-magnitude on T6 and T0 to T5 |
| LSB | 0.25 pF nominal, LSB_FF fF at tt (gd_trim extracted) |
| ΔV per LSB at zero pressure | STEP_RANGE mV |
| range | ±15.75 pF nominal, for the ±12 pF imbalance of the specification |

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
p+ junction of S1 conduct into VDD. The references must therefore ramp with VDD or after it. A
bench that raised the references 1 µs ahead of VDD drew REFS_FIRST mA from VREFH.

The 3.3 V floor keeps the buffer's input pair saturated at the top of the range when slow and cold.

CHARACTERISTICS

MODEL_RECORDS

LAYOUT
