# Crossings of the ranges

The three sign-off corners tie the MOS section to the passive sections and the supply to the
temperature: ss_cold is ss at 3.3 V and 0 C with res, cap and hbt wcs, and ff_hot is ff at 3.6 V
and 70 C with bcs. The ranges of the specification also allow the crossings below, which no
sign-off corner reaches. Each block's shortest bench runs once at each of them with `make
crossings`, outside CI, beside a run of the same benches at the three corners. The figures below
come from the run of 22 December 2026 on the sources of commit b928d50, in which gd_switches and
gd_trim were simulated from their extracted layouts and gd_bias, gd_sh and gd_buf from their
schematics with estimated wire loads. A first run on 22 December 2026 (commit 992df65, every block
from its schematic) gave the same power, sh_step and buf_ac figures and found no miss either.
Against it the extracted core raised the closing pin loads by about 18 fF, lowered the closing
charge's effect on tracking (0.085 mV at most on the schematic) and settling (9.41 µV at most),
and raised the trim step error from 0.002 LSB to 0.080 LSB.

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

`make crossings` draws the layout and runs these commands, one run folder each under
build/signoff/crossings/. The run of the tables below took 10 min 47 s on 8 cores:

    signoff sim signoff/gabdiv.toml power closing sh_step buf_ac settle trim_dnl --corner tt,ss_cold,ff_hot -j 3 --out build/signoff/crossings/corners
    signoff sim signoff/gabdiv.toml power closing sh_step buf_ac settle trim_dnl --corner ff_hot --at vdd=3.3 -j 3 --out build/signoff/crossings/ff_3v3_hot
    signoff sim signoff/gabdiv.toml power closing sh_step buf_ac settle trim_dnl --corner ss_cold --at vdd=3.6 -j 3 --out build/signoff/crossings/ss_3v6_cold
    signoff sim signoff/crossings/gabdiv.toml power closing sh_step buf_ac settle trim_dnl --corner ss_bcs_cold -j 3 --out build/signoff/crossings/ss_bcs_cold
    signoff sim signoff/crossings/gabdiv.toml power closing sh_step buf_ac settle trim_dnl --corner ff_wcs_hot -j 3 --out build/signoff/crossings/ff_wcs_hot
    signoff sim signoff/gabdiv.toml power closing sh_step buf_ac settle trim_dnl --corner ss_cold --at temp=70 -j 3 --out build/signoff/crossings/ss_hot

`python3 -m gabdiv.crossings` then reads the figures from the printed output of each run and
gives the tables below and the worst cases. No bench defines vdd itself. Every deck takes it
from the corner header that signoff writes ahead of it, which carries the value that `--at vdd`
sets, so every figure follows it (trim_dnl moves from 0.0016533 to 0.0016772 LSB between ss_cold
and ss_3v6_cold).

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
| p_avg |  | 0.00033947 | 0.00028174 | 0.00048063 | 0.00042856 | 0.00031758 | 0.00037544 | 0.00036364 | 0.00032637 |
| i_bias_sup |  | -1.5097e-05 | -1.2699e-05 | -1.9346e-05 | -1.8789e-05 | -1.3183e-05 | -1.6741e-05 | -1.4759e-05 | -1.4443e-05 |
| i_ibp |  | 4.9054e-06 | 4.0868e-06 | 6.3341e-06 | 6.172e-06 | 4.2138e-06 | 5.4565e-06 | 4.776e-06 | 4.7184e-06 |
| i_ibn |  | 4.9054e-06 | 4.0868e-06 | 6.3341e-06 | 6.172e-06 | 4.2138e-06 | 5.4565e-06 | 4.776e-06 | 4.7184e-06 |
| vdd_mw | ≤ 0.8 at tt (power_typ) | 0.33947 | 0.28174 | 0.48063 | 0.42856 | 0.31758 | 0.37544 | 0.36364 | 0.32637 |
| bias_total_ua | ≤ 20 at tt, 9.8 to 26.4 (bias) | 15.097 | 12.699 | 19.346 | 18.789 | 13.183 | 16.741 | 14.759 | 14.443 |
| ibp_ua |  | 4.9054 | 4.0868 | 6.3341 | 6.172 | 4.2138 | 5.4565 | 4.776 | 4.7184 |
| ibn_ua |  | 4.9054 | 4.0868 | 6.3341 | 6.172 | 4.2138 | 5.4565 | 4.776 | 4.7184 |

### gd_switches, closing bench

| figure | limit or budget | tt | ss_cold | ff_hot | ff_3v3_hot | ss_3v6_cold | ss_bcs_cold | ff_wcs_hot | ss_hot |
|---|---|---|---|---|---|---|---|---|---|
| cj_cref_ff | ≤ 300 (switches) | 80.801 | 82.141 | 77.79 | 79.297 | 79.558 | 82.141 | 77.79 | 82.659 |
| cj_dp_ff | ≤ 300 (switches) | 39.441 | 40.026 | 38.651 | 38.878 | 39.719 | 40.026 | 38.651 | 40.176 |
| cj_dn_ff | ≤ 300 (switches) | 39.452 | 40.037 | 38.662 | 38.889 | 39.73 | 40.037 | 38.662 | 40.187 |
| cj_dp_dn_diff_ff | within ±5 (switches, layout) | -0.01085 | -0.01085 | -0.01085 | -0.01085 | -0.01085 | -0.01085 | -0.01085 | -0.01085 |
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
| q_close_s2_1v15_fc |  | -38.799 | -35.997 | -49.41 | -41.362 | -43.219 | -35.997 | -49.41 | -35.997 |
| q_close_s2_1v50_fc |  | -27.122 | -25.903 | -36.809 | -28.159 | -33.803 | -25.903 | -36.809 | -25.452 |
| q_close_s2_1v93_fc |  | -10.203 | -9.637 | -19.057 | -10.53 | -17.591 | -9.637 | -19.057 | -9.4213 |
| q_close_s4_1v15_fc |  | -38.799 | -35.997 | -49.41 | -41.362 | -43.219 | -35.997 | -49.41 | -35.997 |
| q_close_s4_1v50_fc |  | -27.122 | -25.903 | -36.809 | -28.159 | -33.803 | -25.903 | -36.809 | -25.452 |
| q_close_s4_1v93_fc |  | -10.203 | -9.6371 | -19.057 | -10.53 | -17.591 | -9.6371 | -19.057 | -9.4214 |
| q_close_s2_track_mv | ≤ 0.15 (closing) | 0.045269 | 0.041037 | 0.023393 | 0.05022 | 0.015258 | 0.041037 | 0.023393 | 0.042254 |
| q_close_s4_track_mv | ≤ 0.15 (closing) | 0.045269 | 0.041037 | 0.023393 | 0.05022 | 0.015258 | 0.041037 | 0.023393 | 0.042254 |
| q_close_track_mv | ≤ 0.15 (closing) | 0.045269 | 0.041037 | 0.023393 | 0.05022 | 0.015258 | 0.041037 | 0.023393 | 0.042254 |
| q_s1_fc | within ±20 (switches) | 0.5644 | 0.50508 | 0.46295 | 0.55621 | 0.42644 | 0.50508 | 0.46295 | 0.42183 |
| q_s3_fc | within ±20 (switches) | -0.59134 | -0.60638 | -0.60704 | -0.60281 | -0.61928 | -0.60638 | -0.60704 | -0.67794 |
| q_s5_fc | within ±20 (switches) | -0.71549 | -0.73589 | -0.7657 | -0.72074 | -0.77691 | -0.73589 | -0.7657 | -0.74988 |

### gd_sh, sh_step bench

These figures were taken with a 30 fF estimate on HOLD. The bench now loads each hold node with its
follower, which changes the held step (gd_sh notes, Held step with a gate estimate), and the
crossings have not been run again with it.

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
| dp_final |  | 1.1541 | 1.1533 | 1.1549 | 1.1549 | 1.1533 | 1.1549 | 1.1533 | 1.1533 |
| holdp_final |  | 1.1541 | 1.1533 | 1.1549 | 1.1549 | 1.1533 | 1.1549 | 1.1533 | 1.1533 |
| dn_final |  | 1.1541 | 1.1533 | 1.1549 | 1.1549 | 1.1533 | 1.1549 | 1.1533 | 1.1533 |
| holdn_final |  | 1.1541 | 1.1533 | 1.1549 | 1.1549 | 1.1533 | 1.1549 | 1.1533 | 1.1533 |
| dp_check |  | 4.9408e-06 | 5.7028e-06 | 6.7714e-06 | 6.3207e-06 | 5.5096e-06 | 5.1528e-06 | 6.9482e-06 | 4.8581e-06 |
| dp_end |  | -3.3904e-07 | 3.6081e-07 | 2.5515e-07 | -3.9464e-07 | 1.9104e-07 | -1.4392e-07 | 4.3263e-07 | -4.1588e-07 |
| holdp_check |  | 4.9411e-06 | 5.7033e-06 | 6.772e-06 | 6.3226e-06 | 5.5096e-06 | 5.1523e-06 | 6.95e-06 | 4.8662e-06 |
| holdp_end |  | -3.4027e-07 | 3.6007e-07 | 2.5449e-07 | -3.9526e-07 | 1.9038e-07 | -1.4549e-07 | 4.3291e-07 | -4.1692e-07 |
| dn_check |  | 4.9561e-06 | 5.7234e-06 | 6.7918e-06 | 6.343e-06 | 5.5356e-06 | 5.1742e-06 | 6.9705e-06 | 4.8747e-06 |
| dn_end |  | -3.2305e-07 | 3.7376e-07 | 2.745e-07 | -3.7437e-07 | 2.2141e-07 | -1.2362e-07 | 4.5243e-07 | -3.9808e-07 |
| holdn_check |  | 4.9564e-06 | 5.724e-06 | 6.7924e-06 | 6.3449e-06 | 5.5356e-06 | 5.1736e-06 | 6.9724e-06 | 4.8828e-06 |
| holdn_end |  | -3.2427e-07 | 3.7302e-07 | 2.7383e-07 | -3.7499e-07 | 2.2076e-07 | -1.2516e-07 | 4.5273e-07 | -3.9914e-07 |
| err_uv | ≤ 50 (settle) | 5.2813 | 5.3509 | 6.5186 | 6.7199 | 5.3192 | 5.2988 | 6.5197 | 5.2832 |
| err_dp_uv | ≤ 50 (settle) | 5.2798 | 5.342 | 6.5162 | 6.7154 | 5.3186 | 5.2968 | 6.5155 | 5.274 |
| err_holdp_uv | ≤ 50 (settle) | 5.2813 | 5.3432 | 6.5175 | 6.7178 | 5.3192 | 5.2978 | 6.5171 | 5.2832 |
| err_dn_uv | ≤ 50 (settle) | 5.2792 | 5.3497 | 6.5173 | 6.7174 | 5.3142 | 5.2978 | 6.5181 | 5.2728 |
| err_holdn_uv | ≤ 50 (settle) | 5.2807 | 5.3509 | 6.5186 | 6.7199 | 5.3148 | 5.2988 | 6.5197 | 5.282 |

### gd_trim, trim_dnl bench

| figure | limit or budget | tt | ss_cold | ff_hot | ff_3v3_hot | ss_3v6_cold | ss_bcs_cold | ff_wcs_hot | ss_hot |
|---|---|---|---|---|---|---|---|---|---|
| step_err_max_lsb | ≤ 0.18 (trim_step) | 0.071717 | 0.064922 | 0.079781 | 0.079778 | 0.064739 | 0.079481 | 0.065158 | 0.065113 |
| worst_step_from |  | -8 | -8 | -8 | -8 | -40 | -8 | -8 | -8 |
| worst_step_to |  | -7 | -7 | -7 | -7 | -39 | -7 | -7 | -7 |
| lsb_ff |  | 246.62 | 271.59 | 221.71 | 221.69 | 271.71 | 221.75 | 271.56 | 271.63 |
| idle_mismatch_ff | equal halves (trim) | 0.005 | 0.006 | 0.005 | 0.005 | 0.005 | 0.006 | 0.005 | 0.005 |
| zero_sign_diff_ff |  | 0.01 | 0.012 | 0.01 | 0.01 | 0.01 | 0.012 | 0.01 | 0.01 |

## Worst cases

| quantity | figure | worst | where | limit or budget |
|---|---|---|---|---|
| closing charge, as tracking error | closing.q_close_track_mv | 0.0502 mV | ff_3v3_hot | 0.15 mV |
| S/H step spread over 1.15 V to 1.93 V | sh_step.step_spread_mv | 0.0406 mV | ss_bcs_cold | 0.3 mV |
| trim step error | trim_dnl.step_err_max_lsb | 0.0798 LSB | ff_hot | 0.18 LSB |
| settling 1 µs after S2 (S4) | settle.err_uv | 6.72 µV | ff_3v3_hot | 50 µV |
| buffer input headroom at 1.93 V | buf_ac.headroom_mv | 472 mV | ss_bcs_cold | above 0 |

The closing charge and the settling error are both worst at ff_3v3_hot, ff MOS at the lower
supply and 70 C, and exceed their ff_hot values (0.0234 mV and 6.52 µV). The S/H spread is worst
with ss MOS and bcs passives, where the hold capacitor measures 4.50 pF. The trim step error
follows the cap section: 0.080 LSB wherever the cap is bcs (LSB 222 fF) against 0.065 LSB at wcs,
because the bit lines' capacitance is a larger share of a smaller unit. Every worst case stays
well inside its limit.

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
kit and its bench drives ideal capacitors. The extracted netlists carry capacitance only, so
the res and cap sections do not reach the drawn wiring.
