Design review
=============

The plan was reviewed before any circuit work, by reading it against the specification and by
arithmetic on the kit's model cards. No simulation was part of the review. The plan was fixed as
each row states. A second reading of the plan and the specification, again without simulation,
added SR1 and SR2. The last column names the test or run that covers each finding and what it
gave. Unless a run says otherwise, its figures come from `signoff run signoff/gabdiv.toml` at
tt, ss_cold and ff_hot of 22 Dec 2026 (the whole run of the README's results table), with
gd_switches and gd_trim simulated from their extracted layouts and the other blocks from their
schematics with estimated wire loads.

.. list-table::
   :header-rows: 1

   * - id
     - failing case
     - severity
     - fix
     - test or run, result
   * - DR1
     - A trim code computed from the nominal 0.25 pF unit lands 4 codes short at cap bcs and 12 pF imbalance, leaving about 2.9 mV.
     - blocks zero_trim
     - The procedure measures its sensitivity with a probe code of magnitude 32 on the opposing side.
     - tests/test_trim.py against a synthetic part with the unit at 0.9 and 1.1 of nominal passes. zero_trim gives 0.309, 0.331 and 0.017 mV at tt, ss_cold and ff_hot, and zero_trim_mc at most 0.402 mV over five samples. The measured step per LSB ranges from 0.680 mV (ff_hot) to 0.857 mV (ss_cold).
   * - DR2
     - S2 and S4 take a voltage-dependent channel charge when they close, which the node-capacitance measurement never sees.
     - degrades tracking margin
     - R_on of S2 and S4 allowed up to 600 ohm, and a 0.15 mV budget line.
     - The closing bench (`make review-runs`, outside CI) gave −37.0, −23.7 and −3.9 fC at 1.15, 1.5 and 1.93 V at tt, and an effect on tracking of 0.076, 0.067 and 0.056 mV at tt, ss_cold and ff_hot. tracking gives 0.074, 0.100 and 0.044 mV. The closing bench on the extracted gd_switches is under DR12. The channel model takes the closing charge at the three levels as a term of its charge balance, and with it meets the transistors' ΔV within 0.0091 mV at tt (model_agree).
   * - DR3
     - A dummy on HOLD takes its whole charge from the floating hold node and adds about 1.2 fC/V.
     - degrades tracking margin
     - No dummy on HOLD, and Wp/Wn of the track switch chosen for the flattest held charge.
     - The sh_step bench (`make review-runs`, outside CI), with each hold node driving its follower, spreads held minus input by 0.077, 0.044 and 0.100 mV over 1.15 V to 1.93 V at tt, ss_cold and ff_hot, under the 0.3 mV budget. Wp/Wn was chosen with a 30 fF gate estimate in place of the follower and was not chosen again.
   * - DR4
     - About 230 channel cycles per CI run at tight tolerances exceed the 30 minute aim.
     - degrades CI
     - Short cycle for track and trim, tolerances from a convergence check.
     - `make convergence` at tt with the drawn cells extracted and the short cycle's 5 ns step limit: reltol 1e-5 moved tracking by +3 uV, zero_trim by +1.9 uV, settle by +0.3 nV and droop by −2.4 nV, each under a tenth of its margin. The CI time is in the README.
   * - DR5
     - A 4 pF hold capacitor gives 36 uV of kT/C at cap bcs.
     - block budget inconsistent
     - C_H = 5 pF (4.5 pF at bcs).
     - noise bench, kT/C alone: 30.8, 29.3 and 32.4 uV at 70 C at tt, ss_cold and ff_hot. droop gives 0.019, 0.014 and 4.25 uV over 20 us. The droop bench prints the current of every device on the hold node, and at ff_hot the track switch's PMOS puts 0.97 pA into it at 1.16 V, 94 % of it gate-induced drain leakage (notes of gd_sh).
   * - DR6
     - buffer_pm breaks the loop at INN, but the top cell ties INN to OUT.
     - check cannot run
     - buf_ac runs gd_buf alone.
     - buffer_pm gives 82.5, 82.8 and 82.0 degrees at tt, ss_cold and ff_hot.
   * - DR7
     - The beta-multiplier current spans about −35 % to +75 % over corners.
     - block budget inconsistent
     - Buffer margin, headroom and noise shown at both extremes.
     - buffer_pm and noise pass at ss_cold and ff_hot. The power bench, run at each corner with `signoff sim`, prints a total bias current of 15.1, 12.7 and 19.3 uA (−16 % and +28 %) and a supply power of 0.339, 0.282 and 0.481 mW. The startup bench prints v(nr) of 83.7, 76.1 and 97.4 mV.
   * - DR8
     - VREFH present before VDD forward-biases the pad diode into VDD.
     - other (power sequencing)
     - The references ramp with VDD in every bench.
     - The startup bench prints the peak VREFH current: 80.6, 79.5 and 82.5 mA with the references present first, and 5 nA with them ramping alongside, at tt, ss_cold and ff_hot.
   * - DR9
     - A follower's error is (1/A0 + 1/CMRR) times 0.76 V, more than the budget line allowed.
     - budget wrong
     - A0 and CMRR of at least 74 dB.
     - buf_ac gives A0 of 81.4, 80.5 and 82.0 dB at tt, ss_cold and ff_hot.
   * - DR10
     - Magic extracts every trim switch finger as its own device, and the extracted channel runs several times slower.
     - degrades CI
     - Trim switch widths in proportion to the weight in few fingers, one extracted short cycle timed.
     - gd_trim's switches are single fingers of 0.3 um times the weight, up to 9.6 um for bit 5 (one finger of the PCells takes up to 10 um), and LVS of the drawn cell counts 112 transistors and 126 units, as the schematic does. One short cycle of the channel with both drawn cells extracted (the 150/150 pF point of the track bench at tt, run alone with ngspice on one core on 22 Dec 2026) took 24.5 s, under the 30 s aim. With the 5 ns step limit a trim point at ss_cold took 27.0 s. The CI time is in the README.
   * - DR11
     - Coupling between the bit lines of two trim bits loads the node whenever one of them is active, and breaks the steps 15 to 16 and 47 to 48.
     - blocks the trim step row
     - Bit lines of different bits 2 um apart or shielded, never stacked.
     - The bit lines are Metal3 0.2 um wide, lines of different bits are at least 2.1 um apart, and Metal4 carries only via pads. trim_step on the extracted gd_trim (`signoff run signoff/gd_trim.toml`) gives 0.072, 0.065 and 0.080 LSB at tt, ss_cold and ff_hot. The worst step is from 7 to 8, not one of the steps that the coupling would break: the lines of bits 0 and 1 carry about 6 fF each more than their share of the line capacitance and bit 3 about 5 fF less, as the design notes of gd_trim tabulate from the extracted netlist.
   * - DR12
     - The closing bench closes S2 only, so the DN side of the drawn switch network is judged by nothing.
     - check cannot run
     - The closing bench closes S2 and S4 in turn and prints the pin loads.
     - On the extracted gd_switches (`signoff run signoff/gd_switches.toml`) the closing row, the worse of S2 and S4, gives 0.045, 0.041 and 0.023 mV at tt, ss_cold and ff_hot, and the two sides agree to 0.2 aC of charge. The pin loads at tt are 80.8 fF on CREF and 39.44 fF and 39.45 fF on DP and DN, a difference of 0.011 fF against the plan's 5 fF.
   * - SR1
     - A start-up that injects through a capacitor can leave the core at zero current on a 100 us ramp, and the settled current then looks final.
     - blocks start-up
     - The final current comes from a separate run at full supply guided into the running state, a ramp that ends more than 5 % away reads 1000 us, and the time is printed with its sign.
     - startup gives −0.27, −0.29 and −0.29 us at tt, ss_cold and ff_hot, with both ramps ending within 0.0002 % of the running current. The planted fault with the start-up device disabled gives 26.1 us at tt and 1000 us at ss_cold, so the row catches it there, and 0.96 us at ff_hot, where leakage starts the core.
   * - SR2
     - A trim bit of 7 units instead of 8 passes zero_trim at the five imbalances.
     - degrades residual zero
     - The project's row trim_step bounds the worst step error over all codes of both signs and the sign change at 0.18 LSB.
     - trim_step gave 0.0018, 0.0017 and 0.0020 LSB at tt, ss_cold and ff_hot on the schematic with multi-finger switches, and gives 0.072, 0.065 and 0.080 LSB on the extracted gd_trim. A unit left off bit 5 by a missing bottom-plate via is the planted layout fault, and LVS of gd_trim fails on it.
   * - DR13
     - A one-point gain calibration does not remove the common capacitance from the ratio (r− − r+)/(r− + r+), which leaves about 0.31 % of full scale over u = ±0.4.
     - other (the SoC's computation)
     - The SoC computes q = (r− − r+)/(r− + r+ − 2 r_a) with r_a = C_a/C_R from the node capacitance and the nominal C_ref.
     - Not covered yet. The ratiometric evaluation (gabdiv/ratio.py with its tests and its records) belongs to the modes of the macro, which are not built, and stands in the pending list.
   * - DR14
     - CI did not fit its budget once every block is extracted and the model runs more, and a 2-core machine would pass the 120-minute limit.
     - budget wrong
     - CI's CPU time is budgeted at 240 CPU-minutes on 8 cores, with a table of short cycles per item. Long records are make targets, the model fault's row runs at one corner, and a short cycle that grows is made cheaper.
     - The fully extracted channel has 289 MOS devices. The short cycle is held to a 20 ns step again once the CREF snubber removed the convergence failures that the 5 ns limit had hidden, and the model fault is caught at tt by model_ktc. CI's wall time and CPU time are in the README.
   * - DR15
     - The zero-over-temperature bench at the corners draws no mismatch, so it cannot see the followers' offset drift that sets the trimmed zero's drift.
     - other (the figure cannot see its main cause)
     - `make drift` trims at 27 C on the five mismatch samples at tt and reads at 0 C and 70 C.
     - Not covered yet. `make drift` belongs to the modes of the macro, which are not built, and stands in the pending list.

Runs outside CI
---------------

These runs are too long for CI and are make targets. Each record names its commit and says which
cells were extracted.

Crossings (`make crossings`, 22 Dec 2026, gd_switches and gd_trim extracted): each block's
shortest bench ran at mos ff at 3.3 V and 70 C, mos ss at 3.6 V and 0 C, mos ss with bcs passives
at 0 C, mos ff with wcs passives at 70 C and mos ss at 70 C. No figure missed a row or a block
budget. The worst cases were a closing effect of 0.050 mV (ff MOS at 3.3 V and 70 C), an S/H step
spread of 0.041 mV and a buffer input headroom of 472 mV (ss MOS with bcs passives), a trim step
error of 0.080 LSB (every cap bcs place) and a settling error of 6.7 uV (ff MOS at 3.3 V and 70 C).
No crossing needed a row of its own. The record is the crossings document.

Mismatch (`make mismatch`, 22 Dec 2026, gd_switches and gd_trim extracted): over 30 fixed-seed
samples at tt, tracking worst 0.151 mV (mean 0.087 mV, sigma 0.030 mV) and the residual zero after
trim worst 0.401 mV (mean 0.319 mV, sigma 0.043 mV). No sample failed. The record, with an
earlier run on the schematic, is in the design notes (Mismatch sweep).

Convergence (`make convergence`, 22 Dec 2026, gd_switches and gd_trim extracted, at tt):
reltol 1e-5 against 1e-4 moved tracking by +1.6 uV, zero_trim by +1.3 uV, function by −4.1 uV, settle by +0.7 nV and droop by −5.2 nV, each under a tenth of its margin (14.3 uV for tracking, 29.1 uV for zero_trim). It was not run at ss_cold or ff_hot. The record is in the channel notes (Run time and tolerance).
