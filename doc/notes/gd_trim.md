# gd_trim, sign-magnitude capacitor trim

## Design

The array contains two mirrored 6-bit binary halves, one on DP and one on DN. Every unit is its own
cap_cmim of 12.89 µm × 12.89 µm with its top plate on the pin. Bit b of a half has 2^b units that
share one bottom node. An NMOS grounds that node when the bit is active. A transmission gate ties it
to the pin when the bit is idle, so the idle units hold no charge. The gate is needed because the
pins run from 0.5 V to 2.5 V.

| port | dir | description |
|---|---|---|
| VDD, VSS | supply | 3.3 V to 3.6 V, ground |
| DP, DN | analog | sensor nodes D+ and D− |
| T0 … T5 | in | trim magnitude, LSB 0.25 pF, static VDD-level CMOS |
| T6 | in | trim sign, 0 adds the trim to DP and 1 to DN |

Bit b of the DP half is enabled by T_b AND NOT T6, and bit b of the DN half by T_b AND T6. Each
enable is a NAND2 and an inverter on sg13_hv devices, and the NAND output drives the gate's NMOS
directly. T6 is buffered by two inverters, so each half takes its sign from an internal node.

The switches of bit b are 2^b fingers of 0.3 µm, so their junctions scale with the weight and shift
the LSB without adding DNL. A unit finger has about 4.7 kΩ to ground and 5.4 kΩ to 21 kΩ through the
gate over the pin range, which gives about 1 ns to 5 ns on 0.25 pF at every corner. A unit sheds about
1.5 fF of switch junction from the pin when it is enabled, and the unit side is chosen so that the
step is 0.25 pF at cap typ.

The idle load is about 106 fF on each pin at tt and is the same on both halves. In the active state
the gate's NMOS has its gate and its bottom-side terminal at VSS, so it is held off at Vgs = 0 V
only. At ff_hot with the pins at 2.5 V, each pin draws about 0.33 nA of junction leakage whether its
half is active or idle.

## Testbench

The trim_dnl bench biases DP and DN at 1.4 V from ideal sources and drives T0 to T6 from DC sources
at 0 V or VDD through 50 Ω. For each of the 128 states it runs one ac point at 1 MHz with the test
signal on DP, then one on DN, and takes C = Im(I)/(2πfV). It writes one line per state to
trim_caps.txt in the run folder: sign, magnitude, C(DP) and C(DN) in farad, with six significant
digits, which resolves 0.1 fF at full scale.

`python3 -m gabdiv.dnl` reads that file from the folder named by SIGNOFF_DIR. The signed trim is
C(DP) − C(DN) at the signed code s, with s = +m for T6 = 0 and s = −m for T6 = 1. Code 0 is taken
with T6 = 0. The LSB is (C(+63) − C(−63))/126, and the error of each step from s to s + 1 is
|step/LSB − 1|, including the steps from −1 to 0 and from 0 to +1. The command exits non-zero on a
missing file, a line without exactly four fields, a field that is not a number, a code outside the
range, a repeated code or a missing code.

| figure | definition |
|---|---|
| step_err_max_lsb | worst step error, in LSB (0.18 at most) |
| worst_step_from, worst_step_to | the codes of that step, the lower code winning a tie |
| lsb_ff | LSB in fF |
| idle_mismatch_ff | \|C(DP) − C(DN)\| at code 0 |
| zero_sign_diff_ff | difference of the signed trim at magnitude 0 between T6 = 0 and T6 = 1 |

## Results

Schematic, no mismatch.

| corner | step_err_max_lsb | worst step | lsb_ff | idle_mismatch_ff | zero_sign_diff_ff |
|---|---|---|---|---|---|
| tt | 0.0018 | −32 to −31 | 249.8 | 0.0000 | 0.0000 |
| ss_cold | 0.0017 | −32 to −31 | 274.9 | 0.0001 | 0.0002 |
| ff_hot | 0.0020 | −32 to −31 | 224.9 | 0.0000 | 0.0000 |

The worst step is the carry into bit 5, and the same step from +31 to +32 ties with it. Manual runs
with the pins at 0.5 V and at 2.5 V gave at most 0.0021 LSB at ss_cold and ff_hot. The
mismatch of the units is not yet simulated.

## Design notes

**Loop lost after the first state.** The first trim_dnl deck kept its loop counters in vectors.
Each ac run makes a new plot, and `destroy all` removed the counters after the first state, so the
deck wrote one line. The loops now use shell variables with foreach.

**Empty cell.** The first trim_dnl run at tt under signoff used the empty gd_trim placeholder,
and every capacitance read 0. The post-processor stopped with "the trim does not rise from code −63
to +63", which is the intended failure for such a file.

**LSB 0.5 % low.** With 12.86 µm units, which give 250.1 fF alone, the bench
at tt read an LSB of 248.7 fF, because an enabled unit sheds the junctions of its switches from the
pin. The units were made 12.89 µm (251.3 fF alone), and the LSB is now 249.8 fF.
