# Crossings of the ranges

The three sign-off corners tie the MOS section to the passive sections and the supply to the
temperature: ss_cold is ss at 3.3 V and 0 C with res, cap and hbt wcs, and ff_hot is ff at 3.6 V
and 70 C with bcs. The ranges of the specification also allow the crossings below, which no
sign-off corner reaches. Each block's shortest bench runs once at each of them with `make
crossings`, outside CI, beside a run of the same benches at the three corners. The figures come
from the schematic (transistor netlists with estimated wire loads, no layout key in the
configuration), with the cells and benches of commit 992df65, run on 22 December 2026.

## Crossings

| crossing | MOS | VDD | temperature | res | cap | hbt | how it is reached |
|---|---|---|---|---|---|---|---|
| ff_3v3_hot | ff | 3.3 V | 70 C | bcs | bcs | bcs | corner ff_hot with `--at vdd=3.3` |
| ss_3v6_cold | ss | 3.6 V | 0 C | wcs | wcs | wcs | corner ss_cold with `--at vdd=3.6` |
| ss_bcs_cold | ss | 3.3 V | 0 C | bcs | bcs | bcs | corner ss_bcs_cold of its own |
| ff_wcs_hot | ff | 3.6 V | 70 C | wcs | wcs | wcs | corner ff_wcs_hot of its own |
| ss_hot | ss | 3.3 V | 70 C | wcs | wcs | wcs | corner ss_cold with `--at temp=70` |

The two crossings that change the res and cap sections are corners of
`signoff/crossings/gabdiv.toml`, which includes the project's configuration (and with it the
locked limits) and adds only the two corners. CI's loop reads `signoff/*.toml` only, so it never
runs them. Where a crossing leaves the supply open it keeps that of its MOS corner: 3.3 V for
ss_bcs_cold, where the buffer has the least headroom, and 3.6 V for ff_wcs_hot. The hbt
section follows the passives, and no device of the cells uses it. The diode section of the pad
protection follows the MOS process (dio_ss, dio_ff).

## Runs

`make crossings` ran these commands on 22 December 2026, one run folder each under
build/signoff/crossings/, in 9 min 53 s:

    signoff sim signoff/gabdiv.toml power closing sh_step buf_ac settle trim_dnl --corner tt,ss_cold,ff_hot -j 3 --out build/signoff/crossings/corners
    signoff sim signoff/gabdiv.toml power closing sh_step buf_ac settle trim_dnl --corner ff_hot --at vdd=3.3 -j 3 --out build/signoff/crossings/ff_3v3_hot
    signoff sim signoff/gabdiv.toml power closing sh_step buf_ac settle trim_dnl --corner ss_cold --at vdd=3.6 -j 3 --out build/signoff/crossings/ss_3v6_cold
    signoff sim signoff/crossings/gabdiv.toml power closing sh_step buf_ac settle trim_dnl --corner ss_bcs_cold -j 3 --out build/signoff/crossings/ss_bcs_cold
    signoff sim signoff/crossings/gabdiv.toml power closing sh_step buf_ac settle trim_dnl --corner ff_wcs_hot -j 3 --out build/signoff/crossings/ff_wcs_hot
    signoff sim signoff/gabdiv.toml power closing sh_step buf_ac settle trim_dnl --corner ss_cold --at temp=70 -j 3 --out build/signoff/crossings/ss_hot

`python3 -m gabdiv.crossings` then reads the figures from the printed output of each run and
gives the tables below and the worst cases. The decks of sh_step and trim_dnl carry their own
`.param vdd=3.3`, and signoff appends the corner's value after it, which ngspice takes as the
last definition, so their figures follow `--at vdd` (trim_dnl moves from 0.0016533 to 0.0016772
LSB between ss_cold and ss_3v6_cold).

## Figures

Each table gives every figure that its bench prints, in the bench's units. The limit column
names the specification row, or the block budget of Gabdiv architecture (its Blocks and Budgets
sections) that the figure is held to: bias, switches, S/H, buffer and trim are the budgets of
gd_bias, gd_switches, gd_sh, gd_buf and gd_trim, headroom and tracking are the Budgets section's.
A figure that missed its limit would be marked **miss**. None is. The power_typ row was judged by
signoff at every place that it ran, because `--corner` replaces a row's corners, but the row
holds at tt only.

### gd_bias, power bench

| figure | limit or budget | tt | ss_cold | ff_hot | ff_3v3_hot | ss_3v6_cold | ss_bcs_cold | ff_wcs_hot | ss_hot |
|---|---|---|---|---|---|---|---|---|---|
| p_avg |  | 0.00033947 | 0.00028174 | 0.00048062 | 0.00042855 | 0.00031758 | 0.00037543 | 0.00036363 | 0.00032636 |
| i_bias_sup |  | -1.5097e-05 | -1.2699e-05 | -1.9346e-05 | -1.8789e-05 | -1.3183e-05 | -1.6741e-05 | -1.4759e-05 | -1.4443e-05 |
| i_ibp |  | 4.9054e-06 | 4.0868e-06 | 6.3341e-06 | 6.172e-06 | 4.2138e-06 | 5.4565e-06 | 4.776e-06 | 4.7184e-06 |
| i_ibn |  | 4.9054e-06 | 4.0868e-06 | 6.3341e-06 | 6.172e-06 | 4.2138e-06 | 5.4565e-06 | 4.776e-06 | 4.7184e-06 |
| vdd_mw | ≤ 0.8 at tt (power_typ) | 0.33947 | 0.28174 | 0.48062 | 0.42855 | 0.31758 | 0.37543 | 0.36363 | 0.32636 |
| bias_total_ua | ≤ 20 at tt, 9.8 to 26.4 (bias) | 15.097 | 12.699 | 19.346 | 18.789 | 13.183 | 16.741 | 14.759 | 14.443 |
| ibp_ua |  | 4.9054 | 4.0868 | 6.3341 | 6.172 | 4.2138 | 5.4565 | 4.776 | 4.7184 |
| ibn_ua |  | 4.9054 | 4.0868 | 6.3341 | 6.172 | 4.2138 | 5.4565 | 4.776 | 4.7184 |

### gd_switches, closing bench

| figure | limit or budget | tt | ss_cold | ff_hot | ff_3v3_hot | ss_3v6_cold | ss_bcs_cold | ff_wcs_hot | ss_hot |
|---|---|---|---|---|---|---|---|---|---|
| cj_cref_ff | ≤ 300 (switches) | 62.007 | 61.226 | 61.342 | 62.494 | 58.69 | 61.226 | 61.342 | 61.411 |
| cj_dp_ff | ≤ 300 (switches) | 21.449 | 21.44 | 21.427 | 21.461 | 21.328 | 21.44 | 21.427 | 21.479 |
| cj_dn_ff | ≤ 300 (switches) | 21.449 | 21.44 | 21.427 | 21.461 | 21.328 | 21.44 | 21.427 | 21.479 |
| ron_s2_1v10_ohm | ≤ 600 (switches) | 178.68 | 174.66 | 168.25 | 191.82 | 151.5 | 174.66 | 168.25 | 229.7 |
| ron_s2_1v50_ohm | ≤ 600 (switches) | 231.59 | 241.79 | 196.09 | 234.53 | 190.78 | 241.79 | 196.09 | 309.8 |
| ron_s2_1v95_ohm | ≤ 600 (switches) | 370.2 | 443.06 | 247.02 | 334.7 | 273.07 | 443.06 | 247.02 | 514.24 |
| ron_s2_max_ohm | ≤ 600 (switches) | 370.2 | 443.06 | 247.02 | 334.7 | 273.07 | 443.06 | 247.02 | 514.24 |
| ron_s4_1v10_ohm | ≤ 600 (switches) | 178.68 | 174.66 | 168.25 | 191.82 | 151.5 | 174.66 | 168.25 | 229.7 |
| ron_s4_1v50_ohm | ≤ 600 (switches) | 231.59 | 241.79 | 196.09 | 234.53 | 190.78 | 241.79 | 196.09 | 309.8 |
| ron_s4_1v95_ohm | ≤ 600 (switches) | 370.2 | 443.06 | 247.02 | 334.7 | 273.07 | 443.06 | 247.02 | 514.24 |
| ron_s4_max_ohm | ≤ 600 (switches) | 370.2 | 443.06 | 247.02 | 334.7 | 273.07 | 443.06 | 247.02 | 514.24 |
| ron_s1_ohm | ≤ 500 (switches) | 288.07 | 333.58 | 276.74 | 262.1 | 353.86 | 333.58 | 276.74 | 373.36 |
| ron_s3_ohm | ≤ 500 (switches) | 324.6 | 312.99 | 326.63 | 350.85 | 293.66 | 312.99 | 326.63 | 404.86 |
| ron_s5_ohm | ≤ 500 (switches) | 324.6 | 312.99 | 326.63 | 350.85 | 293.66 | 312.99 | 326.63 | 404.86 |
| q_close_1v15_fc |  | -36.987 | -34.459 | -47.147 | -39.235 | -41.458 | -34.459 | -47.147 | -34.423 |
| q_close_1v50_fc |  | -23.73 | -23.257 | -32.9 | -23.97 | -31.496 | -23.257 | -32.9 | -22.642 |
| q_close_1v93_fc |  | -3.8958 | -4.2392 | -12.178 | -3.3589 | -12.495 | -4.2392 | -12.178 | -3.8622 |
| q_close_track_mv | ≤ 0.15 (tracking) | 0.076099 | 0.067453 | 0.056258 | 0.085094 | 0.039374 | 0.067453 | 0.056258 | 0.069487 |
| q_s1_fc | within ±20 (switches) | 0.62528 | 0.53375 | 0.4608 | 0.64195 | 0.40497 | 0.53375 | 0.4608 | 0.39097 |
| q_s3_fc | within ±20 (switches) | 0.048483 | 0.0042851 | 0.12561 | 0.05902 | 0.08044 | 0.0042851 | 0.12561 | -0.055806 |
| q_s5_fc | within ±20 (switches) | -0.14471 | -0.17272 | -0.10296 | -0.12059 | -0.15769 | -0.17272 | -0.10296 | -0.15927 |

### gd_sh, sh_step bench

| figure | limit or budget | tt | ss_cold | ff_hot | ff_3v3_hot | ss_3v6_cold | ss_bcs_cold | ff_wcs_hot | ss_hot |
|---|---|---|---|---|---|---|---|---|---|
| sampled_lo |  | -2.8711e-13 | 1.0014e-13 | 5.6084e-12 | 5.024e-12 | -6.6631e-15 | -1.7408e-13 | 5.7065e-12 | 4.4011e-12 |
| sampled_mid |  | -5.7487e-13 | 8.371e-14 | 4.5941e-12 | 4.0665e-12 | 4.2631e-14 | -4.8983e-13 | 4.8697e-12 | 3.5181e-12 |
| sampled_hi |  | -6.7102e-13 | 4.1966e-14 | 3.6595e-12 | 2.8726e-12 | -1.177e-14 | -4.9116e-13 | 3.6908e-12 | 2.5853e-12 |
| held_lo |  | 0.00021368 | 0.00018685 | 0.00029311 | 0.00025623 | 0.00021536 | 0.00021786 | 0.0002511 | 0.00017991 |
| held_mid |  | 0.00020767 | 0.00017291 | 0.00029667 | 0.00025819 | 0.00020669 | 0.00020317 | 0.00025267 | 0.00017071 |
| held_hi |  | 0.00019842 | 0.00014876 | 0.0003015 | 0.00027244 | 0.00019058 | 0.00017729 | 0.0002546 | 0.00016548 |
| start_lo |  | 0.00021368 | 0.00018685 | 0.00029289 | 0.00025613 | 0.00021536 | 0.00021786 | 0.00025092 | 0.0001799 |
| start_mid |  | 0.00020767 | 0.00017291 | 0.00029659 | 0.00025816 | 0.00020669 | 0.00020317 | 0.0002526 | 0.00017071 |
| start_hi |  | 0.00019842 | 0.00014876 | 0.00030148 | 0.00027243 | 0.00019058 | 0.00017729 | 0.00025459 | 0.00016548 |
| end_lo |  | 0.00021368 | 0.00018686 | 0.0002972 | 0.00025807 | 0.00021537 | 0.00021784 | 0.00025446 | 0.00018006 |
| end_mid |  | 0.00020765 | 0.00017292 | 0.00029825 | 0.00025881 | 0.0002067 | 0.00020316 | 0.00025398 | 0.00017084 |
| end_hi |  | 0.00019839 | 0.00014877 | 0.00030189 | 0.0002726 | 0.00019059 | 0.00017725 | 0.00025494 | 0.00016557 |
| dv_1v15_mv |  | 0.21368 | 0.18685 | 0.29311 | 0.25623 | 0.21536 | 0.21786 | 0.2511 | 0.17991 |
| dv_1v50_mv |  | 0.20767 | 0.17291 | 0.29667 | 0.25819 | 0.20669 | 0.20317 | 0.25267 | 0.17071 |
| dv_1v93_mv |  | 0.19842 | 0.14876 | 0.3015 | 0.27244 | 0.19058 | 0.17729 | 0.2546 | 0.16548 |
| step_spread_mv | ≤ 0.3 (S/H, tracking) | 0.015257 | 0.038093 | 0.0083883 | 0.01621 | 0.024785 | 0.040572 | 0.0035048 | 0.014432 |
| leak_pa | ≤ 10 at ff_hot (S/H) | 0.0097537 | 0.0020076 | 0.97041 | 0.43577 | 0.0026127 | 0.0085106 | 0.97446 | 0.043667 |
| ch_pf |  | 5.0019 | 5.5002 | 4.5038 | 4.5036 | 5.5004 | 4.503 | 5.5011 | 5.4996 |
| ktc_uv | ≤ 33 at cap bcs (S/H) | 28.784 | 26.185 | 32.434 | 32.434 | 26.185 | 28.94 | 29.347 | 29.351 |

### gd_buf, buf_ac bench

| figure | limit or budget | tt | ss_cold | ff_hot | ff_3v3_hot | ss_3v6_cold | ss_bcs_cold | ff_wcs_hot | ss_hot |
|---|---|---|---|---|---|---|---|---|---|
| ibuf_ua | ≤ 80 at tt (buffer) | 48.761 | 40.397 | 63.378 | 61.681 | 41.696 | 53.945 | 47.858 | 46.923 |
| ibias_ua |  | 4.9049 | 4.0778 | 6.3446 | 6.1819 | 4.2029 | 5.4375 | 4.7936 | 4.7149 |
| headroom_mv | > 0 (buffer) | 565.76 | 504.95 | 927.05 | 630.88 | 801.56 | 472.12 | 964.95 | 543.59 |
| vsd_tail_mv | ≥ 300 (headroom) | 769.76 | 687.17 | 1168.3 | 870.01 | 985.63 | 673.2 | 1184.7 | 766.38 |
| vsg_pair_mv | ≤ 1000 (headroom) | 600.24 | 682.83 | 501.66 | 499.99 | 684.37 | 696.8 | 485.3 | 603.62 |
| loop_ugf |  | 5.6684e+06 | 5.1632e+06 | 6.3594e+06 | 6.2231e+06 | 5.2961e+06 | 6.47e+06 | 5.0815e+06 | 4.8726e+06 |
| loop_phase |  | -97.516 | -97.205 | -97.971 | -97.913 | -97.266 | -97.803 | -97.325 | -97.11 |
| loop_a0 | ≥ 74 (buffer) | 81.424 | 80.488 | 82.047 | 81.995 | 80.606 | 81.348 | 81.621 | 81.663 |
| cm_gain_db |  | -125.42 | -128.62 | -118.5 | -122.49 | -126.97 | -126.6 | -119.2 | -124.58 |
| ugf_mhz |  | 5.6684 | 5.1632 | 6.3594 | 6.2231 | 5.2961 | 6.47 | 5.0815 | 4.8726 |
| pm_deg | ≥ 60 (buffer_pm), ≥ 65 (buffer) | 82.484 | 82.795 | 82.029 | 82.087 | 82.734 | 82.197 | 82.675 | 82.89 |
| a0_db | ≥ 74 (buffer) | 81.424 | 80.489 | 82.047 | 81.995 | 80.606 | 81.348 | 81.621 | 81.663 |
| cmrr_db | ≥ 74 (buffer) | 125.42 | 128.62 | 118.5 | 122.49 | 126.97 | 126.6 | 119.2 | 124.58 |

### gd_buf, settle bench

| figure | limit or budget | tt | ss_cold | ff_hot | ff_3v3_hot | ss_3v6_cold | ss_bcs_cold | ff_wcs_hot | ss_hot |
|---|---|---|---|---|---|---|---|---|---|
| dp_final |  | 1.1549 | 1.1541 | 1.1558 | 1.1558 | 1.1541 | 1.1558 | 1.1541 | 1.1541 |
| holdp_final |  | 1.1549 | 1.1541 | 1.1558 | 1.1558 | 1.1541 | 1.1558 | 1.1541 | 1.1541 |
| dn_final |  | 1.1549 | 1.1541 | 1.1558 | 1.1558 | 1.1541 | 1.1558 | 1.1541 | 1.1541 |
| holdn_final |  | 1.1549 | 1.1541 | 1.1558 | 1.1558 | 1.1541 | 1.1558 | 1.1541 | 1.1541 |
| dp_check |  | 5.0064e-06 | 5.0256e-06 | 8.4087e-06 | 9.2542e-06 | 5.6254e-06 | 5.3296e-06 | 8.7066e-06 | 5.4359e-06 |
| dp_end |  | -2.8813e-07 | -3.3076e-07 | -4.4017e-07 | -1.5043e-07 | 2.8951e-07 | 2.5957e-08 | -1.3605e-07 | 9.4921e-08 |
| holdp_check |  | 5.0067e-06 | 5.0261e-06 | 8.4108e-06 | 9.258e-06 | 5.6254e-06 | 5.3291e-06 | 8.7103e-06 | 5.444e-06 |
| holdp_end |  | -2.8936e-07 | -3.3148e-07 | -4.3933e-07 | -1.4908e-07 | 2.8885e-07 | 2.441e-08 | -1.3392e-07 | 9.3909e-08 |
| dn_check |  | 4.9902e-06 | 5.019e-06 | 8.378e-06 | 9.2353e-06 | 5.6146e-06 | 5.3128e-06 | 8.6862e-06 | 5.4256e-06 |
| dn_end |  | -3.0465e-07 | -3.3511e-07 | -4.7147e-07 | -1.6954e-07 | 2.7795e-07 | 4.9426e-09 | -1.5687e-07 | 8.4925e-08 |
| holdn_check |  | 4.9904e-06 | 5.0196e-06 | 8.3801e-06 | 9.2391e-06 | 5.6146e-06 | 5.3123e-06 | 8.6899e-06 | 5.4338e-06 |
| holdn_end |  | -3.0585e-07 | -3.3584e-07 | -4.7061e-07 | -1.6818e-07 | 2.7731e-07 | 3.3927e-09 | -1.5475e-07 | 8.3949e-08 |
| err_uv | ≤ 50 (settle) | 5.2963 | 5.3576 | 8.8507 | 9.4073 | 5.3373 | 5.3089 | 8.8446 | 5.3501 |
| err_dp_uv | ≤ 50 (settle) | 5.2945 | 5.3564 | 8.8489 | 9.4047 | 5.3359 | 5.3036 | 8.8426 | 5.341 |
| err_holdp_uv | ≤ 50 (settle) | 5.296 | 5.3576 | 8.8502 | 9.4071 | 5.3365 | 5.3046 | 8.8442 | 5.3501 |
| err_dn_uv | ≤ 50 (settle) | 5.2948 | 5.3542 | 8.8495 | 9.4049 | 5.3367 | 5.3079 | 8.8431 | 5.3407 |
| err_holdn_uv | ≤ 50 (settle) | 5.2963 | 5.3554 | 8.8507 | 9.4073 | 5.3373 | 5.3089 | 8.8446 | 5.3499 |

### gd_trim, trim_dnl bench

| figure | limit or budget | tt | ss_cold | ff_hot | ff_3v3_hot | ss_3v6_cold | ss_bcs_cold | ff_wcs_hot | ss_hot |
|---|---|---|---|---|---|---|---|---|---|
| step_err_max_lsb | ≤ 0.18 (trim_step) | 0.0018262 | 0.0016533 | 0.0020027 | 0.0019747 | 0.0016772 | 0.0020782 | 0.0016174 | 0.0017033 |
| worst_step_from |  | -32 | -32 | -32 | -32 | -32 | -32 | -32 | -32 |
| worst_step_to |  | -31 | -31 | -31 | -31 | -31 | -31 | -31 | -31 |
| lsb_ff |  | 249.83 | 274.87 | 224.9 | 224.88 | 275.08 | 225.03 | 274.75 | 274.88 |
| idle_mismatch_ff | equal halves (trim) | 0 | 0.0001 | 0 | 0 | 0 | 0.0001 | 0 | 0 |
| zero_sign_diff_ff |  | 0 | 0.0002 | 0 | 0 | 0 | 0.0002 | 0 | 0 |

## Worst cases

| quantity | figure | worst | where | limit or budget |
|---|---|---|---|---|
| closing charge, as tracking error | closing.q_close_track_mv | 0.0851 mV | ff_3v3_hot | 0.15 mV |
| S/H step spread over 1.15 V to 1.93 V | sh_step.step_spread_mv | 0.0406 mV | ss_bcs_cold | 0.3 mV |
| trim step error | trim_dnl.step_err_max_lsb | 0.00208 LSB | ss_bcs_cold | 0.18 LSB |
| settling 1 µs after S2 (S4) | settle.err_uv | 9.41 µV | ff_3v3_hot | 50 µV |
| buffer input headroom at 1.93 V | buf_ac.headroom_mv | 472 mV | ss_bcs_cold | above 0 |

The closing charge and the settling error are both worst at ff_3v3_hot, ff MOS at the lower
supply and 70 C, and exceed their ff_hot values (0.0563 mV and 8.85 µV). The S/H spread and the
trim step error are worst with ss MOS and bcs passives, where the hold capacitor measures 4.50 pF
and the trim LSB 225 fF. Every worst case stays well inside its limit.

## Headroom

The buffer's input headroom is the printed figure buf_ac.headroom_mv: the smaller of the tail's
and the input pair's V_SD − V_DSsat in a follower with its input at 1.93 V. It is 472.12 mV at
ss_bcs_cold, which is the 472 mV of headroom found for ss MOS with bcs passives, and it is the
least of every place run. bcs rppd raises the bias current there to 5.44 µA (4.08 µA at ss_cold),
so the pair needs 697 mV of V_SG. The headroom that the Budgets section of Gabdiv architecture
allows for (V_SG ≤ 1.0 V with a tail V_SD of at least 0.3 V, 70 mV left) is not printed as a
figure of its own. It follows from vsd_tail_mv − 300 mV, because vsg_pair_mv + vsd_tail_mv is
VDD − 1.93 V, and is 373 mV at ss_bcs_cold.

## What was not run

Only the shortest bench of each block ran at the crossings. The track, trim, droop, noise and
startup benches, and so the rows function, tracking, zero_trim, droop, noise and startup, have
not been run there. The closing bench gives the same figures at ss_bcs_cold as at ss_cold and at
ff_wcs_hot as at ff_hot, as it must, because gd_switches holds no resistor or capacitor of the
kit and its bench drives ideal capacitors. No figure here comes from an extracted layout.
