# Channel model

gabdiv/model.py follows one side of the channel through its cycle. Charge is conserved on the
joined node from the moment S1 and S3 (S5) open until the end of the division, so the divided
voltage V is the root of

    C_ref (V − Vrefh) + Q_R(V) + C_X (V − Vrefl) + Q_X(V) + q_close(V) − q_S1 − q_S3 = 0

where C_X = C_D + C_DP + C_trim(code) − C_trim(0) at the zero-pressure level, Q_R and Q_X are the on-chip charges of the CREF
and sensor pins from their reset levels, q_close is the charge that S2 (S4) takes from the joined
node as it closes, and q_S1 and q_S3 (q_S5) are the residues that the openings leave on each side.
A trimmed side adds the charge Q_trim(V), the integral from Vrefl to V of each active bit's
capacitance less its value at the zero-pressure level, so the trim counts over the pin's real swing.
The held voltage is V plus the S/H step at V, the hold leakage adds I_leak t/C_H until the output
is read 2 µs into the hold, and the follower gives

    V_out = A0 / (1 + A0) · (V_in + V_os + (V_in − 1.5 V) / CMRR)

The noise of each output is √(kT/C_H + v_buffer²). Each term is one function of model.py, and no
constant in it is fitted.

## Parameters

The bench `model` (gabdiv/model_bench.py) runs each block at the corner it is given, through the
same corner header and netlists as every other bench, and writes model_parameters.json into its
run folder.

| parameter | block run | bench file |
|---|---|---|
| Q_R(V), Q_X(V) from 1.0 V to 2.2 V, and C_node at 1.4 V | top cell in the division state, each pin stepped by an ideal source | benches/nodecap.sp |
| q_close of S2 and S4 at 1.15 V, 1.5 V and 1.93 V, and q_S1, q_S3, q_S5 | gd_switches | benches/closing.sp |
| S/H step at 1.15 V, 1.5 V and 1.93 V, hold leakage, C_H | gd_sh driving its follower | benches/sh_step.sp |
| A0, CMRR, follower error at 1.15 V, 1.5 V and 1.93 V | gd_buf with gd_bias | benches/buf_ac.sp |
| buffer output noise | gd_buf with gd_bias | benches/noise.sp |
| C_trim(code) at DP and DN for every code | gd_trim | benches/trim_dnl.sp |
| capacitance of each bit alone on its side from 0.5 V to 2.2 V | gd_trim | benches/trim_shape.sp |

Curves between measured points are straight lines (node charge, leakage) or the parabola through
the three points (closing charge, S/H step). V_os is the offset that reproduces the follower error
at 1.5 V, and the errors at 1.15 V and 1.93 V are left as a check of the follower equation. The
bench then runs the channel on transistors at (50, 250), (100, 200), (150, 150), (200, 100) and
(250, 50) pF and prints model.dev_max_mv, the worst |ΔV model − ΔV transistors|, and
out_dev_max_mv, the worst difference of either output. Two trimmed points near the ends of the trim
range, (144, 156) pF with code +48 and (158, 142) pF with code −63, give trim_dev_max_mv, which the
project row model_trim_agree holds to 0.05 mV. The bench also writes its figures to
model_figures.json, from which `make records` takes them for each corner.

## Agreement

`make records` on 23 Dec 2026 ran the model bench at every corner with every block extracted (its
commit stands in the model records), and gave:

| figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| dev_max_mv, five points with code 0 | 0.0098 mV | 0.0146 mV | 0.0039 mV |
| trim_dev_max_mv, two trimmed points | 0.0026 mV | 0.0003 mV | 0.0039 mV |
| noise_uv, at the corner's temperature | 50.8 µV | 47.3 µV | 55.9 µV |
| ktc_uv | 28.7 µV | 26.2 µV | 32.4 µV |

The run of `signoff sim signoff/gabdiv.toml model --corner tt` on 23 Dec 2026 with gd_switches and
gd_trim extracted and the other blocks from their schematics had given 0.0091 mV and 0.0031 mV.
The rows model_agree, model_trim_agree and model_ktc hold the model bench at tt in CI.

## Design notes

**S/H step from a gate estimate.** The first model missed the transistors' ΔV by 0.110 mV at
(250, 50) pF and each output by up to 0.071 mV, with an error that fell as the divided voltage
rose. Reading the channel around the sampling edges showed that the held step rises with the input
in the channel but fell in the sh_step bench, whose hold node carried a 30 fF estimate in place of
the follower (gd_sh notes, Held step with a gate estimate). With the follower on each hold node the
model met ΔV within 0.030 mV at tt.

**Node charge over the range.** The sensor pin's capacitance is not constant over the range. A
small-signal run of the division state at tt (manual, with the extracted gd_switches and gd_trim)
gave 5.896 pF at 1.1 V and 5.921 pF from 1.5 V to 1.9 V. The node-capacitance bench therefore steps
each pin through six more levels from 1.0 V to 2.2 V, and the model integrates the charge along
them. At (50, 250) pF that lowers V(D+) by 0.071 mV against a constant capacitance taken at 1.4 V.
The steps first went from 1.4 V down to 1.0 V and then straight up to 1.6 V, and the step from
1.4 V to 1.6 V read 5.940 pF against 5.921 pF. They now return to 1.4 V before going up, and every
step agrees with the small-signal run within 0.008 pF. The charge on return to 1.4 V differs from
that of the first ramp by 0.9 fC on DP and DN (printed as nodecap_closure_dp_fc), 0.01 % of the
swing.

**Trim charge over the swing.** The model first took each trim code's capacitance from trim_dnl,
an AC measurement at the zero-pressure level (1.4 V), and multiplied it by the swing from Vrefl.
Out of sample it missed the transistors by −0.031 mV at 146/154 pF with code +32 and by −0.083 mV
at 62/238 pF with code +63, and its error grew about 1 µV per code. A small-signal run of the
schematic gd_trim at tt from 0.5 V to 2.0 V showed the cause. The idle units' transmission gates
load the pin by 22 fF more above 1.2 V, where their pmos turns on, so a trim step measured at
1.4 V reads 0.12 % less than its charge over the swing from 0.5 V to 1.4 V (15.537 pF against
15.555 pF for code 63). benches/trim_shape.sp now measures each bit alone on its side over the
range, and the model integrates each active bit's difference from its value at 1.4 V. In the
model bench at tt the two trimmed points moved from −0.039 mV and +0.055 mV (model less
transistors, without the bit curves) to +0.003 mV and −0.001 mV.
