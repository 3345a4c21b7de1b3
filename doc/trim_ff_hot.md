# Zero trim on mismatch samples

Made by `make trim-mismatch-ff` at commit 8fffb97, with every block extracted. The zero-trim procedure (one reading a code) runs on each part at each imbalance.

| part | imbalance (pF) | offset (mV) | probe | step (mV) | code | residual (mV) |
|---|---|---|---|---|---|---|
| ff_hot | -12 | -37.677 | +48 | 0.7007 | +54 | -0.0177 |
| ff_hot | -8 | -25.110 | +32 | 0.6995 | +36 | 0.0123 |
| ff_hot | +0 | 0.000 | -32 | 0.6802 | +0 | 0.0003 |
| ff_hot | +8 | 25.110 | -32 | 0.6996 | -36 | -0.0096 |
| ff_hot | +12 | 37.674 | -48 | 0.7007 | -54 | 0.0217 |
| ff_hot_sample_1 | -12 | -35.740 | +46 | 0.7019 | +51 | -0.1069 |
| ff_hot_sample_1 | -8 | -23.172 | +32 | 0.6994 | +33 | -0.1220 |
| ff_hot_sample_1 | +0 | 1.935 | -32 | 0.6801 | -3 | -0.1246 |
| ff_hot_sample_1 | +8 | 27.046 | -35 | 0.6972 | -39 | -0.0650 |
| ff_hot_sample_1 | +12 | 39.609 | -51 | 0.6985 | -57 | -0.0569 |
| ff_hot_sample_2 | -12 | -37.319 | +48 | 0.7006 | +53 | -0.3213 |
| ff_hot_sample_2 | -8 | -24.753 | +32 | 0.6994 | +35 | -0.3547 |
| ff_hot_sample_2 | +0 | 0.359 | -32 | 0.6801 | -1 | -0.3276 |
| ff_hot_sample_2 | +8 | 25.465 | -33 | 0.6984 | -37 | -0.3173 |
| ff_hot_sample_2 | +12 | 38.033 | -49 | 0.6999 | -55 | -0.2726 |
| ff_hot_sample_3 | -12 | -36.237 | +46 | 0.7019 | +52 | 0.1092 |
| ff_hot_sample_3 | -8 | -23.673 | +32 | 0.6997 | +34 | 0.0679 |
| ff_hot_sample_3 | +0 | 1.442 | -32 | 0.6802 | -2 | 0.0574 |
| ff_hot_sample_3 | +8 | 26.550 | -34 | 0.6980 | -38 | 0.0982 |
| ff_hot_sample_3 | +12 | 39.114 | -50 | 0.6995 | -56 | 0.0882 |
| ff_hot_sample_4 | -12 | -36.416 | +47 | 0.7008 | +52 | -0.0637 |
| ff_hot_sample_4 | -8 | -23.850 | +32 | 0.6996 | +34 | -0.1113 |
| ff_hot_sample_4 | +0 | 1.259 | -32 | 0.6801 | -2 | -0.1213 |
| ff_hot_sample_4 | +8 | 26.370 | -34 | 0.6980 | -38 | -0.0741 |
| ff_hot_sample_4 | +12 | 38.934 | -50 | 0.6993 | -56 | -0.0898 |
| ff_hot_sample_5 | -12 | -38.991 | +50 | 0.6995 | +56 | 0.0416 |
| ff_hot_sample_5 | -8 | -26.423 | +34 | 0.6981 | +38 | 0.0290 |
| ff_hot_sample_5 | +0 | -1.317 | +32 | 0.6803 | +2 | 0.0642 |
| ff_hot_sample_5 | +8 | 23.794 | -32 | 0.6995 | -34 | 0.0585 |
| ff_hot_sample_5 | +12 | 36.360 | -47 | 0.7007 | -52 | 0.0146 |

The worst residual is 0.3547 mV, on ff_hot_sample_2 at -8 pF; the specification allows 0.6 mV.
