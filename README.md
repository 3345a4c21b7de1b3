# Gabdiv

Gabdiv is a charge-division readout macro on IHP SG13G2 for the differential capacitive pressure
sensor of a wearable blood-pressure patch. It measures the two sensor capacitors C_D+ and C_D−
(50 pF to 250 pF, 150 pF at zero pressure) against an external 125 pF reference capacitor C_ref,
holds the two divided voltages and buffers them into the 5 pF inputs of the patch SoC's ADC. The
ADC reads ΔV = V(D−) − V(D+), which follows the charge-division equation

    V = (Vrefh·C_R + Vrefl·C_X) / (C_R + C_X)

with C_R = C_ref plus its pin's on-chip capacitance and C_X = C_D plus the sensor coupling C_DP and
its pin's on-chip capacitance. The macro runs from 3.3 V to 3.6 V on sg13_hv devices, from 0 C to
70 C, and takes Vrefh = 2.5 V and Vrefl = 0.5 V from outside.

The sensor pin that is not being measured is clamped to Vrefl by its own reset switch, so the
sensor's coupling capacitance precharges exactly like C_D and becomes a fixed part of C_X. The
reset switches S1, S3 and S5 open at fixed node voltages and carry half-size antiphase dummies, so
their residual charge does not depend on the sensor. The sampling instant is set by a bottom-plate
switch at ground. The method follows "New Trends in Evaluation of the Sensors Output" (Pavlik, Haze
and Vrba, in Robotics, Automation and Control, I-Tech, 2008), sections 2.1 to 2.6.

```
 VREFH ──S1──┬── CREF ── C_ref (ext)
             ├──S2──┬── DP ── C_D+ ── S/H P (C_H 5 pF) ── buffer P ── OUTP ── 5 pF
             │  VREFL──S3┘   └─ trim half P
             └──S4──┬── DN ── C_D− ── S/H N (C_H 5 pF) ── buffer N ── OUTN ── 5 pF
                VREFL──S5┘   └─ trim half N
 gd_bias ── IBP, IBN ──> buffers     T0..T6 ──> gd_trim     S1..S5, SHT/SHB ──> switches, S/H
```

## Results

The figures below come from the whole `signoff run` of every configuration in the clean-clone
`.ci/run` of commit 8adc366 (24 December 2026), which ended SIGNOFF PASS on all six configurations:
gabdiv.toml, gd_switches.toml, gd_trim.toml, gd_sh.toml, gd_buf.toml and gd_bias.toml. Every block
of the channel was simulated from its extracted layout (capacitance only), and the pad and
between-block wiring from the top cell's estimates. Mismatch rows draw five fixed-seed samples at
tt, and the noise row runs each corner at 70 C.

| row | limit | tt | ss_cold | ff_hot | status |
|---|---|---|---|---|---|
| power_typ | ≤ 0.8 mW | 0.348 |  |  | met |
| function_typ | ≤ 10 mV | 0.226 |  |  | met |
| function | ≤ 20 mV | 0.226 | 0.206 | 0.292 | met |
| tracking, with the corner's node capacitance | ±1.5 mV | 0.0936 | 0.106 | 0.0621 | met |
| tracking_stretch | ±0.5 mV | 0.0936 | 0.106 | 0.0621 | met (stretch) |
| tracking_mc | ±1.5 mV | 0.0701 to 0.12 | | | met |
| zero_trim, at −12, −8, 0, +8 and +12 pF | ≤ 0.6 mV | 0.31 | 0.332 | 0.0217 | met |
| zero_trim_mc, at the same five imbalances | ≤ 0.6 mV | 0.275 to 0.354 | | | met |
| droop | ≤ 100 µV | 0.103 | 0.0175 | 1.53 | met |
| droop_stretch | ≤ 30 µV | 0.103 | 0.0175 | 1.53 | met (stretch) |
| settle | ≤ 50 µV | 5.68 | 5.74 | 6.91 | met |
| buffer_pm | ≥ 60 deg | 83.3 | 83.6 | 82.8 | met |
| noise at 70 C, estimate | ≤ 80 µV rms | 54.6 | 53.6 | 55.9 | met |
| startup | ≤ 20 µs | -0.245 | 0.105 | -0.255 | met |
| model_agree | ≤ 0.3 mV | 0.0101 |  |  | met |
| model_trim_agree (project row) | ≤ 0.05 mV | 0.00137 |  |  | met |
| model_ktc (project row) | ≤ 33 µV | 28.7 |  |  | met |
| trim_step (project row, extracted gd_trim) | ≤ 0.18 LSB | 0.0717 | 0.0649 | 0.0798 | met |
| pd_current (project row) | ≤ 100 nA | 0.0705 | 0.0471 | 1.73 | met |
| wake_error (project row) | ≤ 50 µV | 0.107 | 0.006 | 2.69 | met |
| gd_switches: closing (worse of S2 and S4) | ≤ 0.15 mV | 0.0458 | 0.041 | 0.0233 | met |
| gd_trim: trim_step | ≤ 0.18 LSB | 0.0717 | 0.0649 | 0.0798 | met |
| gd_sh: droop | ≤ 100 µV | 0.0276 | 0.00456 | 1.5 | met |
| gd_sh: step_spread (project row) | ≤ 0.3 mV | 0.0339 | 0.00997 | 0.0525 | met |
| gd_buf: buffer_pm | ≥ 60 deg | 83.3 | 83.6 | 82.8 | met |
| gd_buf: buffer_pm_unloaded (project row) | ≥ 60 deg | 70.4 | 72.1 | 68.3 | met |
| gd_bias: startup | ≤ 20 µs | 0.111 | 0.123 | 0.106 | met |
| gd_bias: bias_tt, bias_ss_cold, bias_ff_hot (project rows, µA) | bands of 4 % | 5.01 | 4.17 | 6.47 | met |

The tracking row puts into the equation the node capacitance and trim capacitance that the run
measures at its corner: 5.91 pF on DP and DN at tt, 6.43 pF at ss_cold and 5.39 pF at ff_hot, and
1.31, 1.43 and 1.19 pF on CREF. With the tt values at ss_cold or ff_hot, where the cap_cmim hold
capacitor and trim units move the DP and DN pins by about ±0.5 pF, the difference is a gain error
(its size is in the datasheet's Ratiometric evaluation), which the patch's gain calibration removes.
Over the whole zero-trim range, −12 pF to +12 pF in 0.1 pF steps, the model records (`make records`,
23 Dec 2026) give a worst residual of 0.396, 0.427 and 0.344 mV at tt, ss_cold and ff_hot, where the
imbalance falls about half a trim step from a code.

The planted faults were caught in the same run: the start-up switch's drain on the gate line
(startup row), a hold capacitor at a quarter of its area (model_ktc, a figure of the model bench), a
bottom-plate via left out of one trim unit in each half (LVS of gd_trim), one rppd segment of
gd_bias drawn short (its three bias-current rows) and the start-up pull-up left ungated (pd_current,
747 nA to 844 nA).

signoff/pending holds no row of a configuration. It lists the front-end fill exclusion, which
signoff's extraction cannot serve, and one row for each part of the assembled core and the
sequenced macro that is not built yet: gabdiv_core and its wiring fault, gd_seq and its logic
fault, gd_ls, gd_dvdd, the sequenced channel benches and the cheaper short cycle that must come
first. The locked limits of gabdiv_core and gd_ls are copied into signoff/ but no configuration
includes them yet, and the dvdd parameter of the locked corners is not used by any bench yet.

EN low powers the macro down. The power-down rows come from the power_down deck and the wake
bench; the mode changes, the energy of a measurement (5.1 µW on average at 250 measurements a
second at tt), the acquisition time and the supply rejection come from `make modes`, the trimmed
zero over temperature from `make drift`, the zero trim at ff_hot on mismatch samples from
`make trim-mismatch-ff`, and the ratiometric evaluation of the SoC from `make ratio`. Their records
are in doc/ and their figures in the datasheet.

The datasheet in doc/ holds the functions, pins, measurement cycle, trim procedure with its
averaging and range, trimmed zero over temperature, power-down, ratiometric evaluation,
acquisition and supply rejection, operating conditions, every figure with its source, the model's agreement and records, the plots and the
layout. The model records, the crossings of the ranges, the mismatch sweep, the convergence check
and the trim sweep run outside CI, and their records are in doc/ (the model records, the crossings
record, the trim sweep record, and the mismatch and channel notes).

## Run time

A clean clone's `.ci/run` of commit 8adc366 with an empty HOME, on this 8-core machine with nothing
else running (24 December 2026), took 29 min 50 s of wall time and 183.7 CPU-minutes (user 182 min
19 s plus sys 1 min 24 s, as `time` printed them), against the plan's budget of 240 CPU-minutes and
about 30 minutes. Earlier clean-clone runs with the same figures took 24 min 20 s and 144.9
CPU-minutes (commit 8829527) and 27 min 38 s and 170.5 CPU-minutes (commit dcc49a8), and the Gabdiv
architecture (Budgets) records 34 min 24 s and 206.6 CPU-minutes for commit 7266525. The time of one
run therefore varies by about 40 % on this machine, and the largest figure is the one to plan with.
The power-down rows add about three short cycles a corner: the wake bench runs two cycles and the
power-down deck one cheap transient, and the planted ungated pull-up reruns only that deck. The
channel's short cycles of track, trim and model still take most of the time. One short cycle of the
fully extracted channel (302 MOS devices, the 150/150 pF point at tt) took 29.8 s alone on one core,
from the deck of the dcc49a8 run. On a machine with 2 cores, where a cycle costs its lone time
rather than the shared one, the plan's ratio puts the dcc49a8 run at about 120 CPU-minutes and an
hour of wall time, an estimate that was not run.

## Commands

On a fresh machine with the IHP SG13G2 kit under PDK_ROOT, ngspice and signoff:

    make demo      # the track bench at tt on the schematics, and its table of held outputs
    make test      # the layout, pytest, signoff run on every configuration in signoff/, signoff/pending

`make demo` runs the track bench through `signoff sim` with every block from its schematic, and
prints the held outputs of the nine sensor points beside the equation. `make layout` draws every
block into build/gds/ with the kit's KLayout Python ($PYTHON_EXE, or KLAYOUT_PYTHON), and
`make layout-png` draws the layout plots of the datasheet. Runs outside CI, whose results are
recorded in doc/:

    make records       # the model bench at every corner, and the model's long records
    make plots         # the datasheet's plots, from the last signoff run and the records
    make review-runs   # the closing and sh_step benches of the design review at every corner
    make convergence   # track, trim, settle and droop at tt at reltol 1e-4 and 1e-5
    make mismatch      # track and trim at tt over 30 fixed-seed mismatch samples
    make crossings     # each block's shortest bench at the crossings of the supply, temperature and process ranges
    make trim-sweep    # every trim code at two imbalances off the trim bench's grid, at ss_cold and ff_hot
    make modes         # the mode changes of the power-down, the energy of a measurement, the acquisition and supply rejection
    make drift         # the trimmed zero over temperature on the five fixed-seed mismatch samples
    make trim-mismatch-ff  # the zero trim at ff_hot on the five fixed-seed mismatch samples
    make ratio         # q of the SoC's ratiometric computation from the last track runs and the model records

signoff is the project's sign-off tool and must be installed. Only a run whose last line is
SIGNOFF PASS is signed off; SIGNOFF OPEN means that every failing item stands in signoff/pending.
