# Mode changes

Made by `make modes` at commit dcc49a8, with every block extracted, at C_D+ 100 pF and C_D- 200 pF.
The running cycle that each error is taken against is the short cycle of the track bench.

| figure | unit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| hold_drop_error_uv (first cycle after EN fell during a hold, against the running cycle) | uV | 1.929 | 0.8181 | 0.196 |
| toggle_error_max_uv (worst cycle of three with EN toggled every 32 us) | uV | 2.397 | 1.547 | 1.418 |
| out_low_max_mv (highest output at the end of a 6.5 us power-down) | mV | 0.02385 | 0.02263 | 0.03086 |
| ramp_error_uv (cycle after EN rose once the supply had ramped with EN low) | uV | 2.332 | 0.09831 | 0.3175 |
| e_wake_nj (VDD energy of the 10 us wake-up) | nJ | 3.471 | 2.896 | 4.89 |
| e_cycle_nj (VDD energy of one whole 50 us cycle after it) | nJ | 16.73 | 13.9 | 24.05 |
| asleep_na (VDD current with EN low in the energy run, with its node shunts) | nA | 2.177 | 2.156 | 4.021 |
| p_average_uw (average VDD power at 250 measurements a second) | uW | 5.057 | 4.206 | 7.249 |

## Acquisition and supply rejection

From the acquisition bench of the same run.

| figure | unit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| held_v (held level of both outputs, set by its 10 Gohm tie against the leakage) | V | 1.34 | 1.34 | 1.342 |
| t_acq_us (a 5 pF capacitor at VSS joins OUTP through 250 ohm, time to settle within 10 uV) | us | 1.109 | 1.285 | 0.9114 |
| dip_mv (the output's dip when it joins) | mV | 547.1 | 538.6 | 556.2 |
| psrr_1k_db (held output's rejection of VDD ripple at 1 kHz) | dB | 59.33 | 60.13 | 58.27 |
| psrr_100k_db (at 100 kHz) | dB | 59.27 | 60.06 | 58.23 |
| psrr_1meg_db (at 1 MHz) | dB | 56.34 | 56.57 | 56.04 |
| psrr_min_db (least from 100 Hz to 100 kHz) | dB | 59.29 | 60.09 | 58.18 |
