# Crossings of the ranges

The three sign-off corners tie the MOS section to the passive sections and the supply to the
temperature: ss_cold is ss at 3.3 V and 0 C with res, cap and hbt wcs, and ff_hot is ff at 3.6 V
and 70 C with bcs. The ranges of the specification also allow the crossings below, which no
sign-off corner reaches. Each block's shortest bench runs once at each of them with `make
crossings`, outside CI, beside a run of the same benches at the three corners. The figures below
come from the run of 23 December 2026 on the sources of commit 9fd1439, in which every block was
simulated from its extracted layout. Earlier runs on 22 December 2026 (every block from its
schematic, then gd_switches and gd_trim extracted) found no miss either.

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
build/signoff/crossings/. The run of the tables below took 15 min 41 s on 8 cores, beside
another run of three model benches for its first five minutes:

    signoff sim signoff/gabdiv.toml power closing sh_step buf_ac settle trim_dnl --corner tt,ss_cold,ff_hot -j 3 --out build/signoff/crossings/corners
    signoff sim signoff/gabdiv.toml power closing sh_step buf_ac settle trim_dnl --corner ff_hot --at vdd=3.3 -j 3 --out build/signoff/crossings/ff_3v3_hot
    signoff sim signoff/gabdiv.toml power closing sh_step buf_ac settle trim_dnl --corner ss_cold --at vdd=3.6 -j 3 --out build/signoff/crossings/ss_3v6_cold
    signoff sim signoff/crossings/gabdiv.toml power closing sh_step buf_ac settle trim_dnl --corner ss_bcs_cold -j 3 --out build/signoff/crossings/ss_bcs_cold
    signoff sim signoff/crossings/gabdiv.toml power closing sh_step buf_ac settle trim_dnl --corner ff_wcs_hot -j 3 --out build/signoff/crossings/ff_wcs_hot
    signoff sim signoff/gabdiv.toml power closing sh_step buf_ac settle trim_dnl --corner ss_cold --at temp=70 -j 3 --out build/signoff/crossings/ss_hot

`python3 -m gabdiv.crossings` then reads the figures from the printed output of each run, and
from a run's own log where signoff cut its line short, and gives the tables below and the worst
cases. No bench defines vdd itself. Every deck takes it
from the corner header that signoff writes ahead of it, which carries the value that `--at vdd`
sets, so every figure follows it (trim_dnl moves from 0.0016533 to 0.0016772 LSB between ss_cold
and ss_3v6_cold).

## Figures

Each table gives every figure that its bench prints, in the bench's units, as
`python3 -m gabdiv.crossings` wrote it. The places are the three corners and the crossings, named
as signoff names them (ff_hot vdd=3.3 is ff_3v3_hot, ss_cold vdd=3.6 is ss_3v6_cold and ss_cold
temp=70.0 is ss_hot). The rows and block budgets that the figures are held to are those of the
worst cases below, and no figure missed one. The power_typ row was judged by signoff at every
place that it ran, because `--corner` replaces a row's corners, but the row holds at tt only.

### gd_bias, power bench

| figure | tt | ss_cold | ff_hot | ff_hot vdd=3.3 | ss_cold vdd=3.6 | ss_bcs_cold | ff_wcs_hot | ss_cold temp=70.0 |
|---|---|---|---|---|---|---|---|---|
| p_avg | 0.00034768 | 0.00028928 | 0.00049109 | 0.00043796 | 0.000326 | 0.00038323 | 0.00037338 | 0.00033533 |
| i_bias_sup | -1.5408e-05 | -1.298e-05 | -1.9716e-05 | -1.9153e-05 | -1.347e-05 | -1.7028e-05 | -1.5106e-05 | -1.4793e-05 |
| i_ibp | 5.011e-06 | 4.1821e-06 | 6.4598e-06 | 6.2951e-06 | 4.3116e-06 | 5.5536e-06 | 4.894e-06 | 4.8371e-06 |
| i_ibn | 5.011e-06 | 4.1821e-06 | 6.4598e-06 | 6.2951e-06 | 4.3116e-06 | 5.5536e-06 | 4.894e-06 | 4.8371e-06 |
| vdd_mw | 0.34768 | 0.28928 | 0.49109 | 0.43796 | 0.326 | 0.38323 | 0.37338 | 0.33532 |
| bias_total_ua | 15.408 | 12.98 | 19.716 | 19.153 | 13.47 | 17.028 | 15.106 | 14.793 |
| ibp_ua | 5.011 | 4.1821 | 6.4598 | 6.2951 | 4.3116 | 5.5536 | 4.894 | 4.8371 |
| ibn_ua | 5.011 | 4.1821 | 6.4598 | 6.2951 | 4.3116 | 5.5536 | 4.894 | 4.8371 |

### gd_switches, closing bench

| figure | tt | ss_cold | ff_hot | ff_hot vdd=3.3 | ss_cold vdd=3.6 | ss_bcs_cold | ff_wcs_hot | ss_cold temp=70.0 |
|---|---|---|---|---|---|---|---|---|
| cj_cref_ff | 80.801 | 82.141 | 77.79 | 79.297 | 79.558 | 82.141 | 77.79 | 82.659 |
| cj_dp_ff | 39.478 | 40.063 | 38.689 | 38.915 | 39.757 | 40.063 | 38.689 | 40.214 |
| cj_dn_ff | 39.489 | 40.074 | 38.699 | 38.926 | 39.767 | 40.074 | 38.699 | 40.225 |
| cj_dp_dn_diff_ff | -0.01086 | -0.01086 | -0.01086 | -0.01086 | -0.01086 | -0.01086 | -0.01086 | -0.01086 |
| ron_s2_1v10_ohm | 178.68 | 174.66 | 168.25 | 191.82 | 151.5 | 174.66 | 168.25 | 229.7 |
| ron_s2_1v50_ohm | 231.59 | 241.79 | 196.09 | 234.53 | 190.78 | 241.79 | 196.09 | 309.8 |
| ron_s2_1v95_ohm | 370.2 | 443.06 | 247.02 | 334.7 | 273.07 | 443.06 | 247.02 | 514.24 |
| ron_s2_max_ohm | 370.2 | 443.06 | 247.02 | 334.7 | 273.07 | 443.06 | 247.02 | 514.24 |
| ron_s4_1v10_ohm | 178.68 | 174.66 | 168.25 | 191.82 | 151.5 | 174.66 | 168.25 | 229.7 |
| ron_s4_1v50_ohm | 231.59 | 241.79 | 196.09 | 234.53 | 190.78 | 241.79 | 196.09 | 309.8 |
| ron_s4_1v95_ohm | 370.2 | 443.06 | 247.02 | 334.7 | 273.07 | 443.06 | 247.02 | 514.24 |
| ron_s4_max_ohm | 370.2 | 443.06 | 247.02 | 334.7 | 273.07 | 443.06 | 247.02 | 514.24 |
| ron_s1_ohm | 288.07 | 333.58 | 276.74 | 262.1 | 353.86 | 333.58 | 276.74 | 373.36 |
| ron_s3_ohm | 324.6 | 312.99 | 326.63 | 350.85 | 293.66 | 312.99 | 326.63 | 404.86 |
| ron_s5_ohm | 324.6 | 312.99 | 326.63 | 350.85 | 293.66 | 312.99 | 326.63 | 404.86 |
| q_close_s2_1v15_fc | -38.799 | -35.997 | -49.41 | -41.362 | -43.219 | -35.997 | -49.41 | -35.997 |
| q_close_s2_1v50_fc | -27.125 | -25.903 | -36.852 | -28.184 | -33.803 | -25.903 | -36.852 | -25.452 |
| q_close_s2_1v93_fc | -10.109 | -9.6374 | -19.068 | -10.516 | -17.651 | -9.6374 | -19.068 | -9.4213 |
| q_close_s4_1v15_fc | -38.799 | -35.997 | -49.41 | -41.362 | -43.219 | -35.997 | -49.41 | -35.997 |
| q_close_s4_1v50_fc | -27.125 | -25.903 | -36.853 | -28.184 | -33.803 | -25.903 | -36.853 | -25.452 |
| q_close_s4_1v93_fc | -10.109 | -9.6376 | -19.068 | -10.516 | -17.651 | -9.6376 | -19.068 | -9.4214 |
| q_close_s2_track_mv | 0.0458 | 0.041035 | 0.023332 | 0.050302 | 0.014916 | 0.041035 | 0.023332 | 0.042255 |
| q_close_s4_track_mv | 0.0458 | 0.041034 | 0.023332 | 0.050302 | 0.014915 | 0.041034 | 0.023332 | 0.042254 |
| q_close_track_mv | 0.0458 | 0.041035 | 0.023332 | 0.050302 | 0.014916 | 0.041035 | 0.023332 | 0.042255 |
| q_s1_fc | 0.56437 | 0.50496 | 0.45999 | 0.55696 | 0.42546 | 0.50496 | 0.45999 | 0.42181 |
| q_s3_fc | -0.59088 | -0.60628 | -0.60536 | -0.60525 | -0.61916 | -0.60628 | -0.60536 | -0.67711 |
| q_s5_fc | -0.71614 | -0.73694 | -0.76851 | -0.72154 | -0.77718 | -0.73694 | -0.76851 | -0.74886 |

### gd_sh, sh_step bench

| figure | tt | ss_cold | ff_hot | ff_hot vdd=3.3 | ss_cold vdd=3.6 | ss_bcs_cold | ff_wcs_hot | ss_cold temp=70.0 |
|---|---|---|---|---|---|---|---|---|
| sampled_lo | 1.6231e-13 | 3.0753e-13 | 5.8957e-12 | 5.1834e-12 | 4.3987e-13 | -9.548e-14 | 6.0043e-12 | 4.7398e-12 |
| sampled_mid | 1.5943e-13 | 4.7851e-13 | 5.0437e-12 | 4.6163e-12 | 5.5556e-13 | 1.7808e-13 | 5.2998e-12 | 4.0858e-12 |
| sampled_hi | 4.6623e-15 | 7.2209e-13 | 4.0896e-12 | 3.5893e-12 | 6.8279e-13 | 2.8355e-13 | 4.567e-12 | 3.2951e-12 |
| held_lo | 0.00011651 | 0.00010347 | 0.00014113 | 0.00013474 | 0.00011441 | 0.00012459 | 0.00012916 | 0.00010905 |
| held_mid | 0.00012115 | 0.00010093 | 0.00015532 | 0.0001519 | 0.0001123 | 0.00012614 | 0.00013973 | 0.00011205 |
| held_hi | 0.00015096 | 0.00011285 | 0.00019581 | 0.00020362 | 0.00012104 | 0.00014742 | 0.00017134 | 0.00013861 |
| start_lo | 0.00011651 | 0.00010347 | 0.00014105 | 0.0001347 | 0.00011441 | 0.00012459 | 0.0001291 | 0.00010904 |
| start_mid | 0.00012115 | 0.00010092 | 0.00015528 | 0.00015188 | 0.0001123 | 0.00012614 | 0.0001397 | 0.00011204 |
| start_hi | 0.00015096 | 0.00011285 | 0.0001958 | 0.00020361 | 0.00012104 | 0.00014742 | 0.00017133 | 0.00013861 |
| end_lo | 0.00011652 | 0.0001035 | 0.00014257 | 0.00013546 | 0.00011443 | 0.00012459 | 0.00013035 | 0.00010922 |
| end_mid | 0.00012115 | 0.00010096 | 0.00015596 | 0.00015223 | 0.00011233 | 0.00012613 | 0.00014027 | 0.00011219 |
| end_hi | 0.00015096 | 0.00011288 | 0.00019606 | 0.00020379 | 0.00012107 | 0.00014742 | 0.00017157 | 0.00013873 |
| dv_1v15_mv | 0.11651 | 0.10347 | 0.14113 | 0.13473 | 0.11441 | 0.12459 | 0.12916 | 0.10905 |
| dv_1v50_mv | 0.12115 | 0.10093 | 0.15532 | 0.1519 | 0.1123 | 0.12614 | 0.13973 | 0.11205 |
| dv_1v93_mv | 0.15096 | 0.11285 | 0.19581 | 0.20362 | 0.12104 | 0.14742 | 0.17134 | 0.13861 |
| step_spread_mv | 0.034447 | 0.011926 | 0.054682 | 0.068888 | 0.0087413 | 0.02283 | 0.042184 | 0.029567 |
| leak_1v15_pa | 0.0016301 | 0.0078572 | 0.34231 | 0.17299 | 0.0065617 | -4.5166e-05 | 0.34599 | 0.049702 |
| leak_1v50_pa | 0.00037617 | 0.0090427 | 0.15341 | 0.078781 | 0.008657 | -0.00058716 | 0.15816 | 0.043362 |
| leak_1v93_pa | -0.00032601 | 0.0096217 | 0.060308 | 0.038758 | 0.0084916 | -6.7749e-05 | 0.066287 | 0.03454 |
| leak_pa | 0.0016301 | 0.0096217 | 0.34231 | 0.17299 | 0.008657 | 0.00058716 | 0.34599 | 0.049702 |
| ch_pf | 5.0156 | 5.5138 | 4.5174 | 4.5172 | 5.514 | 4.5166 | 5.5147 | 5.5132 |
| ktc_uv | 28.744 | 26.153 | 32.385 | 32.385 | 26.152 | 28.896 | 29.31 | 29.314 |
| hold_to_read_us | 2 | 2 | 2 | 2 | 2 | 2 | 2 | 2 |

### gd_buf, buf_ac bench

| figure | tt | ss_cold | ff_hot | ff_hot vdd=3.3 | ss_cold vdd=3.6 | ss_bcs_cold | ff_wcs_hot | ss_cold temp=70.0 |
|---|---|---|---|---|---|---|---|---|
| ibuf_ua | 49.952 | 41.489 | 64.771 | 63.047 | 42.814 | 55.077 | 49.155 | 48.222 |
| ibias_ua | 5.0096 | 4.1723 | 6.4692 | 6.3041 | 4.2998 | 5.5336 | 4.9109 | 4.8328 |
| vsd_tail_mv | 768.42 | 685.85 | 1166.9 | 868.57 | 984.31 | 672.05 | 1183.1 | 764.68 |
| vsg_pair_mv | 601.58 | 684.15 | 503.11 | 501.43 | 685.69 | 697.95 | 486.92 | 605.32 |
| headroom_mv | 562.07 | 501.43 | 922.97 | 626.84 | 798 | 468.75 | 960.76 | 539.22 |
| margin_tail_mv | 562.07 | 501.43 | 922.97 | 626.84 | 798 | 468.75 | 960.76 | 539.22 |
| margin_pair_mv | 1943.8 | 2096.5 | 1720.5 | 1727.6 | 2090.2 | 2047.5 | 1779.8 | 1881.8 |
| margin_sink_mv | 161.2 | 129.5 | 219.24 | 213.55 | 133.24 | 156.56 | 181.33 | 188.81 |
| margin_ncascode_mv | 1160.6 | 1259.5 | 1149.8 | 963.73 | 1355.3 | 1068.9 | 1238.1 | 1013.9 |
| margin_mirror_mv | 158.93 | 136.73 | 204.44 | 198.44 | 141.33 | 159.56 | 175.07 | 179.43 |
| margin_pcascode_mv | 507.13 | 612.97 | 525.26 | 330.94 | 715.56 | 505.89 | 515.83 | 425.49 |
| margin_min_mv | 158.93 | 129.5 | 204.44 | 198.44 | 133.24 | 156.56 | 175.07 | 179.43 |
| follower_1v15_uv | 43.874 | 45.643 | 58.119 | 41.321 | 62.333 | 37.576 | 65.447 | 39.85 |
| follower_1v50_uv | 18.818 | 20.571 | 31.154 | 14.757 | 37.27 | 12.927 | 39.357 | 14.216 |
| follower_1v93_uv | -7.3169 | -6.1841 | 5.0124 | -11.401 | 10.704 | -12.797 | 12.843 | -11.948 |
| loop_ugf | 4.1567e+06 | 3.7006e+06 | 4.7781e+06 | 4.6768e+06 | 3.7942e+06 | 4.8659e+06 | 3.6326e+06 | 3.4821e+06 |
| loop_phase | -96.727 | -96.355 | -97.249 | -97.196 | -96.41 | -97.258 | -96.309 | -96.294 |
| loop_a0 | 83.881 | 83.734 | 83.75 | 83.737 | 83.79 | 84.001 | 83.764 | 83.821 |
| cm_gain_db | -124.42 | -126.61 | -117.07 | -121.83 | -123.6 | -126.31 | -117.56 | -124.12 |
| ugf_mhz | 4.1567 | 3.7006 | 4.7781 | 4.6768 | 3.7942 | 4.8659 | 3.6326 | 3.4821 |
| pm_deg | 83.273 | 83.645 | 82.751 | 82.804 | 83.59 | 82.742 | 83.691 | 83.706 |
| a0_db | 83.881 | 83.734 | 83.751 | 83.737 | 83.79 | 84.001 | 83.764 | 83.822 |
| cmrr_db | 124.42 | 126.61 | 117.07 | 121.83 | 123.61 | 126.31 | 117.56 | 124.12 |
| ugf_wire | 1.2885e+07 | 1.0938e+07 | 1.5556e+07 | 1.5241e+07 | 1.1203e+07 | 1.5873e+07 | 1.0723e+07 | 1.0294e+07 |
| phase_wire | -109.58 | -107.89 | -111.68 | -111.56 | -108.02 | -111.86 | -107.69 | -107.71 |
| ugf_1p | 9.1467e+06 | 7.9119e+06 | 1.0824e+07 | 1.0597e+07 | 8.1112e+06 | 1.1034e+07 | 7.763e+06 | 7.4453e+06 |
| phase_1p | -104.39 | -103.29 | -105.83 | -105.73 | -103.4 | -105.9 | -103.17 | -103.16 |
| ugf_2p | 7.055e+06 | 6.1759e+06 | 8.2541e+06 | 8.0811e+06 | 6.3296e+06 | 8.4075e+06 | 6.0597e+06 | 5.8111e+06 |
| phase_2p | -101.27 | -100.49 | -102.31 | -102.22 | -100.58 | -102.34 | -100.4 | -100.39 |
| pm_unloaded_deg | 70.423 | 72.107 | 68.315 | 68.435 | 71.98 | 68.138 | 72.31 | 72.291 |
| pm_1p_deg | 75.606 | 76.708 | 74.17 | 74.275 | 76.6 | 74.097 | 76.829 | 76.84 |
| pm_2p_deg | 78.734 | 79.507 | 77.693 | 77.778 | 79.423 | 77.66 | 79.596 | 79.611 |
| ugf_unloaded_mhz | 12.885 | 10.938 | 15.556 | 15.242 | 11.203 | 15.873 | 10.723 | 10.294 |
| pm_min_deg | 70.423 | 72.107 | 68.315 | 68.435 | 71.98 | 68.138 | 72.31 | 72.291 |

### gd_buf, settle bench

| figure | tt | ss_cold | ff_hot | ff_hot vdd=3.3 | ss_cold vdd=3.6 | ss_bcs_cold | ff_wcs_hot | ss_cold temp=70.0 |
|---|---|---|---|---|---|---|---|---|
| dp_final | 1.1576 | 1.1571 | 1.1581 | 1.1581 | 1.1571 | 1.158 | 1.1571 | 1.1571 |
| holdp_final | 1.1576 | 1.1571 | 1.1581 | 1.1581 | 1.1571 | 1.158 | 1.1571 | 1.1571 |
| dn_final | 1.1576 | 1.1571 | 1.1581 | 1.1581 | 1.1571 | 1.158 | 1.1571 | 1.1571 |
| holdn_final | 1.1576 | 1.1571 | 1.1581 | 1.1581 | 1.1571 | 1.158 | 1.1571 | 1.1571 |
| dp_check | 5.8394e-06 | 5.2635e-06 | 6.4487e-06 | 6.8921e-06 | 6.0629e-06 | 5.4966e-06 | 6.979e-06 | 5.3058e-06 |
| dp_end | 1.6581e-07 | -4.7396e-07 | -4.6203e-07 | -2.2118e-07 | 3.5619e-07 | -1.9183e-07 | 6.97e-08 | -3.6369e-07 |
| holdp_check | 5.8242e-06 | 5.2492e-06 | 6.4346e-06 | 6.8772e-06 | 6.05e-06 | 5.4811e-06 | 6.9663e-06 | 5.294e-06 |
| holdp_end | 1.4915e-07 | -4.8958e-07 | -4.7731e-07 | -2.3853e-07 | 3.426e-07 | -2.0835e-07 | 5.54e-08 | -3.8475e-07 |
| dn_check | 5.8572e-06 | 5.2822e-06 | 6.47e-06 | 6.9102e-06 | 6.0885e-06 | 5.5188e-06 | 7.0029e-06 | 5.3281e-06 |
| dn_end | 1.8236e-07 | -4.5395e-07 | -4.4176e-07 | -2.0281e-07 | 3.8177e-07 | -1.6905e-07 | 9.0845e-08 | -3.4026e-07 |
| holdn_check | 5.8421e-06 | 5.2679e-06 | 6.456e-06 | 6.8954e-06 | 6.0756e-06 | 5.5033e-06 | 6.9902e-06 | 5.3164e-06 |
| holdn_end | 1.6569e-07 | -4.6957e-07 | -4.5708e-07 | -2.2016e-07 | 3.6818e-07 | -1.8558e-07 | 7.6559e-08 | -3.6133e-07 |
| err_uv | 5.6764 | 5.7387 | 6.9131 | 7.1158 | 5.7074 | 5.6895 | 6.9136 | 5.6787 |
| err_dp_uv | 5.6736 | 5.7375 | 6.9107 | 7.1133 | 5.7068 | 5.6884 | 6.9093 | 5.6695 |
| err_holdp_uv | 5.675 | 5.7387 | 6.912 | 7.1158 | 5.7074 | 5.6895 | 6.9109 | 5.6787 |
| err_dn_uv | 5.6749 | 5.7362 | 6.9118 | 7.1131 | 5.7068 | 5.6879 | 6.9121 | 5.6684 |
| err_holdn_uv | 5.6764 | 5.7374 | 6.9131 | 7.1155 | 5.7074 | 5.6889 | 6.9136 | 5.6777 |

### gd_trim, trim_dnl bench

| figure | tt | ss_cold | ff_hot | ff_hot vdd=3.3 | ss_cold vdd=3.6 | ss_bcs_cold | ff_wcs_hot | ss_cold temp=70.0 |
|---|---|---|---|---|---|---|---|---|
| step_err_max_lsb | 0.07172 | 0.064924 | 0.079784 | 0.079781 | 0.064558 | 0.079476 | 0.06516 | 0.065116 |
| worst_step_from | -8 | -8 | -8 | -8 | -8 | -8 | -8 | -8 |
| worst_step_to | -7 | -7 | -7 | -7 | -7 | -7 | -7 | -7 |
| lsb_ff | 246.62 | 271.59 | 221.71 | 221.69 | 271.71 | 221.76 | 271.56 | 271.63 |
| idle_mismatch_ff | 0.005 | 0.006 | 0.005 | 0.005 | 0.005 | 0.006 | 0.005 | 0.005 |
| zero_sign_diff_ff | 0.01 | 0.012 | 0.01 | 0.01 | 0.01 | 0.012 | 0.01 | 0.01 |

## Worst cases

| quantity | figure | worst | where | limit or budget |
|---|---|---|---|---|
| closing charge, as tracking error | closing.q_close_track_mv | 0.0503 mV | ff_3v3_hot | 0.15 mV |
| S/H step spread over 1.15 V to 1.93 V | sh_step.step_spread_mv | 0.0689 mV | ff_3v3_hot | 0.3 mV |
| trim step error | trim_dnl.step_err_max_lsb | 0.0798 LSB | ff_hot | 0.18 LSB |
| settling 1 µs after S2 (S4) | settle.err_uv | 7.12 µV | ff_3v3_hot | 50 µV |
| buffer input headroom at 1.93 V | buf_ac.headroom_mv | 469 mV | ss_bcs_cold | above 0 |
| buffer phase margin, worst load | buf_ac.pm_min_deg | 68.1° | ss_bcs_cold | 60° |

The closing charge, the S/H spread and the settling error are worst at ff_3v3_hot, ff MOS at the
lower supply and 70 C, and exceed their ff_hot values (0.0233 mV, 0.0547 mV and 6.91 µV). The trim
step error follows the cap section: 0.080 LSB wherever the cap is bcs (LSB 222 fF) against 0.065
LSB at wcs, because the bit lines' capacitance is a larger share of a smaller unit. Every worst
case stays well inside its limit.

## Headroom

The buffer's input headroom is the printed figure buf_ac.headroom_mv: the smaller of the tail's
and the input pair's V_SD − V_DSsat in a follower with its input at 1.93 V. It is 468.75 mV at
ss_bcs_cold, and it is the least of every place run. bcs rppd raises the bias current there to
5.53 µA (4.17 µA at ss_cold), so the pair needs 698 mV of V_SG. The headroom that the Budgets section of Gabdiv architecture
allows for (V_SG ≤ 1.0 V with a tail V_SD of at least 0.3 V, 70 mV left) is not printed as a
figure of its own. It follows from vsd_tail_mv − 300 mV, because vsg_pair_mv + vsd_tail_mv is
VDD − 1.93 V, and is 372 mV at ss_bcs_cold.

## What was not run

Only the shortest bench of each block ran at the crossings. The track, trim, droop, noise and
startup benches, and so the rows function, tracking, zero_trim, droop, noise and startup, have
not been run there. The closing bench gives the same figures at ss_bcs_cold as at ss_cold and at
ff_wcs_hot as at ff_hot, as it must, because gd_switches holds no resistor or capacitor of the
kit and its bench drives ideal capacitors. The extracted netlists carry capacitance only, so
the res and cap sections do not reach the drawn wiring.
