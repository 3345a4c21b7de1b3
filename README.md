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

The figures below come from the whole `signoff run` of every configuration (`make test`) on
commit 674abe6, 22 December 2026, which ended SIGNOFF PASS on gabdiv.toml, gd_switches.toml and
gd_trim.toml. gd_switches and gd_trim were simulated from their extracted layouts (capacitance
only), and gd_bias, gd_sh and gd_buf from their schematics with estimated wire loads, which signoff
reports as "met on the schematic". Mismatch rows draw five fixed-seed samples at tt, and the noise
row runs each corner at 70 C.

| row | limit | tt | ss_cold | ff_hot | status |
|---|---|---|---|---|---|
| power_typ | ≤ 0.8 mW | 0.339 | | | met |
| function_typ | ≤ 10 mV | 0.305 | | | met |
| function | ≤ 20 mV | 0.305 | 0.282 | 0.387 | met |
| tracking | ±1.5 mV | 0.073 | 0.100 | 0.042 | met |
| tracking_stretch | ±0.5 mV | 0.073 | 0.100 | 0.042 | met (stretch) |
| tracking_mc | ±1.5 mV | 0.064 to 0.118 | | | met |
| zero_trim | ≤ 0.6 mV | 0.308 | 0.331 | 0.017 | met |
| zero_trim_mc | ≤ 0.6 mV | 0.253 to 0.403 | | | met |
| droop | ≤ 100 µV | 0.017 | 0.020 | 4.25 | met |
| droop_stretch | ≤ 30 µV | 0.017 | 0.020 | 4.25 | met (stretch) |
| settle | ≤ 50 µV | 5.28 | 5.35 | 6.52 | met |
| buffer_pm | ≥ 60 deg | 82.5 | 82.8 | 82.0 | met |
| noise at 70 C, estimate | ≤ 80 µV rms | 61.2 | 60.8 | 61.9 | met |
| startup | ≤ 20 µs | −0.27 | −0.29 | −0.29 | met |
| model_agree | ≤ 0.3 mV | 0.0091 | | | met |
| trim_step (project row, extracted gd_trim) | ≤ 0.18 LSB | 0.072 | 0.065 | 0.080 | met |
| gd_switches: closing (worse of S2 and S4) | ≤ 0.15 mV | 0.045 | 0.041 | 0.023 | met |
| gd_trim: trim_step | ≤ 0.18 LSB | 0.072 | 0.065 | 0.080 | met |

The three planted faults were caught in the same run. The whole run took 25 min on 8 cores, with
`make records` running beside it. A clean-clone `.ci/run` of commit 80dbc86 with an empty HOME
(23 December 2026) printed the same figures at every corner, ended SIGNOFF PASS on all three
configurations and took 21 min 6 s on 8 cores, layout, pytest and the three configurations
included, with `make demo` running beside it for 5 minutes. The model's agreement at ss_cold and
ff_hot (0.0079 mV and 0.0057 mV) and its long records come from `make records` on commit 674abe6.
signoff/pending is empty.

The datasheet in doc/ holds the functions, pins, measurement cycle, trim procedure,
operating conditions, every figure with its source, the model's records, the plots and the layout.
The closing and sh_step benches, the convergence check, the 30-sample mismatch sweep and the
crossings of the ranges run outside CI, and their records are in doc/ (the design review, the
channel notes, the mismatch record and the crossings record).

## Commands

On a fresh machine with the IHP SG13G2 kit under PDK_ROOT, ngspice and signoff:

    make demo      # the track bench at tt on the schematics, and its table of held outputs
    make test      # the layout, pytest, signoff run on every configuration in signoff/, signoff/pending

`make demo` runs the track bench through `signoff sim` with every block from its schematic, and
prints the held outputs of the nine sensor points beside the equation. `make layout` draws
gd_switches and gd_trim into build/gds/ with the kit's KLayout Python ($PYTHON_EXE, or
KLAYOUT_PYTHON). Runs outside CI, whose results are recorded in doc/:

    make records       # the model bench at every corner, and the model's long records
    make plots         # the datasheet's plots, from the last signoff run and the records
    make review-runs   # the closing and sh_step benches of the design review at every corner
    make convergence   # track, trim, settle and droop at tt at reltol 1e-4 and 1e-5
    make mismatch      # track and trim at tt over 30 fixed-seed mismatch samples
    make crossings     # each block's shortest bench at the crossings of the supply, temperature and process ranges

signoff is the project's sign-off tool and must be installed. Only a run whose last line is
SIGNOFF PASS is signed off; SIGNOFF OPEN means that every failing item stands in signoff/pending.
