# Trimmed zero over temperature

Made by `make drift` at commit 8fffb97, with every block extracted. Each part is trimmed at 27 C with the zero-trim procedure (one reading a code), and its dV at zero pressure is read with that code at 0 C and 70 C. The drift is the change from the 27 C residual, which is what stays once the SoC subtracts the residual that the procedure prints.

| part | imbalance (pF) | code | 27 C (mV) | 0 C (mV) | 70 C (mV) | drift 0 C (uV) | drift 70 C (uV) |
|---|---|---|---|---|---|---|---|
| tt_sample_1 | -12 | +46 | 0.030 | 0.005 | 0.063 | -24.9 | +32.9 |
| tt_sample_1 | +0 | -3 | -0.354 | -0.381 | -0.329 | -27.1 | +25.4 |
| tt_sample_1 | +12 | -51 | 0.156 | 0.135 | 0.179 | -21.8 | +22.9 |
| tt_sample_2 | -12 | +48 | -0.110 | -0.109 | -0.117 | +1.5 | -6.7 |
| tt_sample_2 | +0 | +0 | 0.313 | 0.318 | 0.307 | +5.1 | -6.2 |
| tt_sample_2 | +12 | -49 | 0.011 | 0.018 | -0.001 | +7.9 | -11.8 |
| tt_sample_3 | -12 | +47 | 0.269 | 0.260 | 0.290 | -8.4 | +21.3 |
| tt_sample_3 | +0 | -2 | -0.081 | -0.089 | -0.061 | -7.4 | +20.7 |
| tt_sample_3 | +12 | -51 | -0.326 | -0.330 | -0.311 | -4.4 | +15.1 |
| tt_sample_4 | -12 | +47 | 0.142 | 0.104 | 0.197 | -37.7 | +55.6 |
| tt_sample_4 | +0 | -2 | -0.210 | -0.242 | -0.162 | -32.0 | +48.4 |
| tt_sample_4 | +12 | -50 | 0.275 | 0.243 | 0.322 | -31.9 | +47.3 |
| tt_sample_5 | -12 | +50 | -0.187 | -0.189 | -0.185 | -2.1 | +1.7 |
| tt_sample_5 | +0 | +2 | 0.290 | 0.294 | 0.293 | +3.6 | +2.9 |
| tt_sample_5 | +12 | -47 | -0.055 | -0.048 | -0.056 | +6.4 | -1.4 |

Over every part, the worst residual with the 27 C code is 0.381 mV (the specification allows 0.6 mV), and the worst drift from the 27 C residual is 55.6 uV.
