Made by `python3 -m gabdiv.ratio --model` (`make ratio`) from the model runs named below.

q of the channel model over C_D+ and C_D- from 50 pF to 250 pF in 10 pF steps, with C_ref off its nominal 125 pF, against (C_D- - C_D+) / (C_D- + C_D+), in % of full scale (|q| = 0.4). r_a takes the node capacitance of the model parameters and the nominal C_ref. The parallel-plate columns give the worst error of C+- = 150 pF / (1 -+ u) over u from -0.4 to +0.4 after the zero and the full-scale gain are calibrated, with that r_a and with the datasheet's (C_a = 7.91 pF, C_R = 126.31 pF).

| corner | model parameters |
|---|---|
| tt | build/records/model/spec/model/tt/model_parameters.json |
| ss_cold | build/records/model/spec/model/ss_cold/model_parameters.json |
| ff_hot | build/records/model/spec/model/ff_hot/model_parameters.json |

| corner | C_ref | worst q error (%) | at C_D+/C_D- (pF) | q moves (%) | dV moves (mV) | parallel plate, calibrated (%) | same, datasheet C_a (%) |
|---|---|---|---|---|---|---|---|
| tt | -5.0 % | 0.5000 | 150/50 | 0.4880 | 3.283 | 0.0160 | 0.0160 |
| tt | -2.5 % | 0.2565 | 150/50 | 0.2445 | 1.674 | 0.0081 | 0.0081 |
| tt | +0.0 % | 0.0130 | 230/50 | 0.0000 | 0.000 | 0.0003 | 0.0003 |
| tt | +2.5 % | 0.2338 | 50/150 | 0.2455 | 1.732 | 0.0079 | 0.0078 |
| tt | +5.0 % | 0.4804 | 50/150 | 0.4920 | 3.515 | 0.0159 | 0.0158 |
| ss_cold | -5.0 % | 0.5372 | 150/50 | 0.5185 | 3.216 | 0.0166 | 0.0361 |
| ss_cold | -2.5 % | 0.2785 | 150/50 | 0.2598 | 1.641 | 0.0083 | 0.0284 |
| ss_cold | +0.0 % | 0.0187 | 150/50 | 0.0000 | 0.000 | 0.0004 | 0.0206 |
| ss_cold | +2.5 % | 0.2425 | 50/150 | 0.2609 | 1.699 | 0.0084 | 0.0128 |
| ss_cold | +5.0 % | 0.5048 | 50/150 | 0.5232 | 3.449 | 0.0168 | 0.0050 |
| ff_hot | -5.0 % | 0.4564 | 150/50 | 0.4573 | 3.353 | 0.0150 | 0.0047 |
| ff_hot | -2.5 % | 0.2281 | 150/50 | 0.2291 | 1.709 | 0.0075 | 0.0127 |
| ff_hot | +0.0 % | 0.0069 | 250/120 | 0.0000 | 0.000 | 0.0002 | 0.0208 |
| ff_hot | +2.5 % | 0.2313 | 50/150 | 0.2299 | 1.766 | 0.0077 | 0.0289 |
| ff_hot | +5.0 % | 0.4620 | 50/150 | 0.4607 | 3.582 | 0.0152 | 0.0371 |
