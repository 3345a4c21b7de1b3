# Mismatch sweep

## Design

The mismatch rows of the specification (tracking_mc and zero_trim_mc) draw five fixed-seed
samples at tt in CI. `make mismatch` runs the track and trim benches over thirty samples at tt,
outside CI, to show the spread behind those five. Each sample is one draw of the kit's mismatch
sections (mos_tt_mismatch, res_typ_mismatch, cap_typ_mismatch) with the ngspice seed equal to the
sample number, 1 to 30, so a rerun draws the same circuits.

The sweep was run twice on 22 December 2026 and once on 23 December 2026, each time with

    signoff sim signoff/gabdiv.toml track --corner tt --samples 30 --out build/signoff/mismatch_track
    signoff sim signoff/gabdiv.toml trim --corner tt --samples 30 --out build/signoff/mismatch_trim
    python3 -m gabdiv.mismatch build/signoff/mismatch_track build/signoff/mismatch_trim

which are the steps of `make mismatch` (the runs gave `-j 2` or `-j 3`, which sets only the
number of parallel runs). The first run simulated every block from its schematic (commit 992df65).
The second simulated gd_switches and gd_trim from their extracted layouts and the other blocks
from their schematics (commit d451f95, before the short cycle got its 10 ns step limit). The third
simulated every block from its extracted layout, with the CREF snubber and the 20 ns step
(commit 1db19d0, `-j 4`, track and trim side by side, 37 min and 57 min on eight shared cores). The two
sims of the first run took 29 min 44 s (track) and 51 min 32 s (trim), and those of the second
35 min and 88 min, each pair side by side on eight shared cores. Each also ran tt without mismatch, which is the nominal column below. `gabdiv.mismatch`
reads every figure and the seed from each sample's run folder (`spec/BENCH/tt_sample_N/command.log`
and `header.spice`) and fails when a sample, a figure or its seed is missing or a figure is not a
finite number.

## Results

Standard deviations are sample standard deviations over the thirty samples. The limit is the
tightest binding row of the figure at tt. The worst of a figure is its largest value, except for
dv_zero_mv (largest magnitude) and step_min_mv (smallest), and the node capacitances, which have
none.

### Every block extracted

| figure | row, limit | nominal tt | worst (sample) | mean | sigma | least | greatest |
|---|---|---|---|---|---|---|---|
| track.err_max_mv | tracking_mc, 1.5 mV | 0.0945 | 0.130 (16) | 0.0987 | 0.010 | 0.0828 | 0.130 |
| track.abs_err_max_mv | function_typ, 10 mV | 0.227 | 2.647 (16) | 1.289 | 0.67 | 0.0861 | 2.647 |
| track.dv_zero_mv | | 0.0001 | 4.437 (16) | 0.0037 | 1.69 | −3.122 | 4.437 |
| track.cnode_cref_pf | | 1.3101 | | 1.3100 | 0.00039 | 1.3093 | 1.3108 |
| track.cnode_dp_pf | | 5.9107 | | 5.9111 | 0.0011 | 5.9093 | 5.9136 |
| track.cnode_dn_pf | | 5.9107 | | 5.9110 | 0.00077 | 5.9096 | 5.9126 |
| trim.residual_max_mv | zero_trim_mc, 0.6 mV | 0.3105 | 0.389 (21) | 0.325 | 0.042 | 0.249 | 0.389 |
| trim.offset_before_max_mv | | | 41.974 (16) | 38.829 | 1.06 | 37.561 | 41.974 |
| trim.step_min_mv | | | 0.7515 (8) | 0.75173 | 0.00010 | 0.7515 | 0.7520 |
| trim.step_max_mv | | | 0.7842 (8) | 0.78411 | 0.00006 | 0.7840 | 0.7842 |

No sample fails, and signoff reports both mismatch rows met with the same worst samples (16 and
21). The offset before trim and the steps of the nominal run were not printed in this record's
table. Against the run with only gd_switches and gd_trim extracted, the zero offset spreads less
(sigma 1.69 mV against 1.94 mV) and the residual after trim stays inside the 0.43 mV of the best
code.

### Drawn core extracted

| figure | row, limit | nominal tt | worst (sample) | mean | sigma | least | greatest |
|---|---|---|---|---|---|---|---|
| track.err_max_mv | tracking_mc, 1.5 mV | 0.0711 | 0.151 (21) | 0.0868 | 0.030 | 0.0323 | 0.151 |
| track.abs_err_max_mv | function_typ, 10 mV | 0.307 | 3.828 (2) | 1.753 | 0.931 | 0.244 | 3.828 |
| track.dv_zero_mv | | 0.0002 | 4.183 (12) | 0.529 | 1.94 | −3.810 | 4.183 |
| track.cnode_cref_pf | | 0.3067 | | 0.30669 | 0.00010 | 0.3066 | 0.3069 |
| track.cnode_dp_pf | | 5.9006 | | 5.9000 | 0.00095 | 5.8982 | 5.9019 |
| track.cnode_dn_pf | | 5.9006 | | 5.9005 | 0.0011 | 5.8985 | 5.9023 |
| trim.residual_max_mv | zero_trim_mc, 0.6 mV | 0.3097 | 0.401 (2) | 0.319 | 0.043 | 0.230 | 0.401 |
| trim.offset_before_max_mv | | 37.511 | 41.695 (12) | 39.068 | 1.24 | 37.552 | 41.695 |
| trim.step_min_mv | | 0.7511 | 0.7509 (23) | 0.75114 | 0.00012 | 0.7509 | 0.7514 |
| trim.step_max_mv | | 0.7835 | 0.7838 (4) | 0.78356 | 0.00011 | 0.7833 | 0.7838 |

No sample fails, and signoff reports both mismatch rows met with the same worst samples. The
drawn trim array adds about 0.5 pF to each sensor pin, which lowers the step per LSB by
about 1.6 %. The residual after trim rose at the nominal point from 0.045 mV on the schematic to 0.31 mV,
because the offset now falls further from a whole code, and its worst over the samples rose from
0.38 mV to 0.40 mV. It stays inside the 0.43 mV that the Budgets section of the Gabdiv
architecture allows for the best code.

### Every block from its schematic

| figure | row, limit | nominal tt | worst (sample) | mean | sigma | least | greatest |
|---|---|---|---|---|---|---|---|
| track.err_max_mv | tracking_mc, 1.5 mV | 0.1358 | 0.209 (19) | 0.155 | 0.031 | 0.0822 | 0.209 |
| track.abs_err_max_mv | function_typ, 10 mV | 0.305 | 3.398 (13) | 1.917 | 0.814 | 0.372 | 3.398 |
| track.dv_zero_mv | | −0.0011 | 5.183 (10) | 0.504 | 2.60 | −4.824 | 5.183 |
| track.cnode_cref_pf | | 0.3073 | | 0.30724 | 0.00023 | 0.3068 | 0.3076 |
| track.cnode_dp_pf | | 5.3991 | | 5.3986 | 0.00082 | 5.3970 | 5.4003 |
| track.cnode_dn_pf | | 5.3991 | | 5.3989 | 0.0010 | 5.3970 | 5.4021 |
| trim.residual_max_mv | zero_trim_mc, 0.6 mV | 0.0453 | 0.380 (26) | 0.268 | 0.089 | 0.0675 | 0.380 |
| trim.offset_before_max_mv | | 37.641 | 42.822 (10) | 39.701 | 1.61 | 37.678 | 42.822 |
| trim.step_min_mv | | 0.7632 | 0.7629 (3) | 0.76317 | 0.00014 | 0.7629 | 0.7635 |
| trim.step_max_mv | | 0.7962 | 0.7964 (22) | 0.79617 | 0.00010 | 0.7960 | 0.7964 |

No sample fails. Every sample meets tracking_mc (1.5 mV) and also the stretch of the tracking row
(0.5 mV), zero_trim_mc (0.6 mV) and the function_typ row (10 mV), and signoff reports both
mismatch rows met, with the same worst samples (19 and 26) and the same ranges and deviations.

Mismatch moves the single outputs far more than the difference that the rows judge. The zero
offset dv_zero_mv spreads by 2.6 mV (sigma). The node capacitances of DP and DN differ by a few
femtofarads at most, which is worth well under 0.1 mV, so the offset comes from the S/H and buffer
paths, and with it the worst single-output error abs_err_max_mv reaches 3.4 mV. That offset is common to every
sensor point, so the tracking error, which is taken against the zero point, stays within 0.21 mV,
and the trim removes it, leaving at most 0.38 mV. The step per LSB that the procedure measures hardly moves (sigma
0.14 µV).

## Zero trim at ff_hot

`make trim-mismatch-ff` runs the trim bench at ff_hot on its five fixed-seed mismatch samples and on
the corner itself, with every block extracted and the procedure that places its probe at the code
the nominal step predicts. Every part lands within 0.355 mV (ff_hot sample 2 at −8 pF, where every
imbalance of that sample leaves 0.27 mV to 0.35 mV, as close as its best code comes), and no run
failed. The ΔV offsets of the samples at zero imbalance lie from −1.3 mV to +1.9 mV. The whole
table is in the ff_hot trim record. Thirty samples at ff_hot, about 600 short cycles, were not run.
