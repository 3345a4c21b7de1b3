Design review
=============

The plan was reviewed before any circuit work, by reading it against the specification and by
arithmetic on the kit's model cards. No simulation was part of the review. The plan was fixed as
each row states. A second reading of the plan and the specification, again without simulation,
added SR1 and SR2. The last column names the test or run that covers each finding and what it
gave. Unless a run says otherwise, its figures come from the whole `signoff run` of every
configuration at tt, ss_cold and ff_hot in the clean-clone CI run of commit 1db19d0 (23 Dec 2026),
with every block simulated from its extracted layout, and from `make crossings` of the same day,
whose record is the crossings document. The power-down devices came later; the README's results
table gives the figures of the CI run with them.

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
     - tests/test_trim.py against a synthetic part with the unit at 0.9 and 1.1 of nominal passes. zero_trim gives 0.310, 0.335 and 0.019 mV at tt, ss_cold and ff_hot, and zero_trim_mc at most 0.350 mV over five samples.
   * - DR2
     - S2 and S4 take a voltage-dependent channel charge when they close, which the node-capacitance measurement never sees.
     - degrades tracking margin
     - R_on of S2 and S4 allowed up to 600 ohm, and a 0.15 mV budget line.
     - The closing bench (`make crossings`) gives −38.8, −27.1 and −10.1 fC at 1.15, 1.5 and 1.93 V at tt, and an effect on tracking of 0.046, 0.041 and 0.023 mV at tt, ss_cold and ff_hot (closing row of gd_switches.toml). tracking gives 0.095, 0.108 and 0.064 mV. The channel model takes the closing charge at the three levels as a term of its charge balance, and meets the transistors' ΔV within 0.0098 mV at tt (model_agree).
   * - DR3
     - A dummy on HOLD takes its whole charge from the floating hold node and adds about 1.2 fC/V.
     - degrades tracking margin
     - No dummy on HOLD, and Wp/Wn of the track switch chosen for the flattest held charge.
     - The sh_step bench with the drawn gd_sh extracted (its bottom plate carries 31.9 fF, which the schematic lacked) and each hold node driving its follower spreads held minus input by 0.034, 0.012 and 0.055 mV over 1.15 V to 1.93 V at tt, ss_cold and ff_hot in the channel, and 0.069 mV at the worst crossing (ff MOS at 3.3 V and 70 C). The project row step_spread of gd_sh.toml holds it to 0.3 mV at every corner.
   * - DR4
     - About 230 channel cycles per CI run at tight tolerances exceed the 30 minute aim.
     - degrades CI
     - Short cycle for track and trim, tolerances from a convergence check.
     - The short cycle runs with a 20 ns step limit, which `make convergence` at tt backs (channel notes, Run time and tolerance). The CI time is in the README.
   * - DR5
     - A 4 pF hold capacitor gives 36 uV of kT/C at cap bcs.
     - block budget inconsistent
     - C_H = 5 pF (4.5 pF at bcs).
     - noise gives 54.6, 53.6 and 55.9 uV at 70 C (kT/C alone 30.7, 29.3 and 32.4 uV) at tt, ss_cold and ff_hot. droop gives 0.0896, 0.013 and 1.53 uV over 20 us.
   * - DR6
     - buffer_pm breaks the loop at INN, but the top cell ties INN to OUT.
     - check cannot run
     - buf_ac runs gd_buf alone.
     - buffer_pm gives 83.3, 83.6 and 82.8 degrees at tt, ss_cold and ff_hot, and the drawn gd_buf alone in gd_buf.toml 83.3, 83.6 and 82.8 degrees.
   * - DR7
     - The beta-multiplier current spans about −35 % to +75 % over corners.
     - block budget inconsistent
     - Buffer margin, headroom and noise shown at both extremes.
     - buffer_pm and noise pass at ss_cold and ff_hot. The power bench prints a total bias current of 15.4, 13.0 and 19.7 uA (−16 % and +28 %) and a supply power of 0.348, 0.289 and 0.491 mW at tt, ss_cold and ff_hot. gd_bias.toml holds the sink current at each corner within 4 % of 5.01, 4.17 and 6.47 uA.
   * - DR8
     - VREFH present before VDD forward-biases the pad diode into VDD.
     - other (power sequencing)
     - The references ramp with VDD in every bench.
     - The startup bench prints the peak VREFH current: 81.7, 80.5 and 83.6 mA with the references present first, and about 5 nA with them ramping alongside, at tt, ss_cold and ff_hot.
   * - DR9
     - A follower's error is (1/A0 + 1/CMRR) times 0.76 V, more than the budget line allowed.
     - budget wrong
     - A0 and CMRR of at least 74 dB.
     - buf_ac gives A0 of 83.9, 83.7 and 83.8 dB at tt, ss_cold and ff_hot.
   * - DR10
     - Magic extracts every trim switch finger as its own device, and the extracted channel runs several times slower.
     - degrades CI
     - Trim switch widths in proportion to the weight in few fingers, one extracted short cycle timed.
     - gd_trim's switches are single fingers of 0.3 um times the weight, up to 9.6 um for bit 5, and LVS of the drawn cell counts 112 transistors and 126 units, as the schematic does. With every block drawn the extracted channel holds 289 MOS devices. One short cycle of the fully extracted channel (the 150/150 pF point of the track bench at tt, run alone with ngspice on one core on 23 Dec 2026) took 37.4 s, against the plan's 30 s aim and its estimate of about 36 s with every block drawn. The CI time is in the README.
   * - DR11
     - Coupling between the bit lines of two trim bits loads the node whenever one of them is active, and breaks the steps 15 to 16 and 47 to 48.
     - blocks the trim step row
     - Bit lines of different bits 2 um apart or shielded, never stacked.
     - The bit lines are Metal3 0.2 um wide, lines of different bits are at least 2.1 um apart, and Metal4 carries only via pads and the trim pins' drops at the centre line. trim_step on the extracted gd_trim (`signoff run signoff/gd_trim.toml`) gives 0.072, 0.065 and 0.080 LSB at tt, ss_cold and ff_hot, and the worst step is from 7 to 8 or −8 to −7, not one of the steps that the coupling would break.
   * - DR12
     - The closing bench closes S2 only, so the DN side of the drawn switch network is judged by nothing.
     - check cannot run
     - The closing bench closes S2 and S4 in turn and prints the pin loads.
     - On the extracted gd_switches (`signoff run signoff/gd_switches.toml`) the closing row, the worse of S2 and S4, gives 0.046, 0.041 and 0.023 mV at tt, ss_cold and ff_hot. The pin loads at tt are 80.8 fF on CREF and 39.48 fF and 39.49 fF on DP and DN, a difference of 0.011 fF against the plan's 5 fF.
   * - SR1
     - A start-up that injects through a capacitor can leave the core at zero current on a 100 us ramp, and the settled current then looks final.
     - blocks start-up
     - The final current comes from a separate run at full supply guided into the running state, a ramp that ends more than 5 % away reads 1000 us, and the time is printed with its sign.
     - startup gives -0.25, 0.10 and -0.26 us at tt, ss_cold and ff_hot. The planted start-up fault wires the start-up switch's drain to the gate line in the schematic and the drawn gd_bias alike, and gives 1000 us (never in band) at every corner. An earlier fault, the pull-up's gate on VDD, was no longer caught once gd_bias was drawn, because its start-up node couples to VDD (gd_bias notes).
   * - SR2
     - A trim bit of 7 units instead of 8 passes zero_trim at the five imbalances.
     - degrades residual zero
     - The project's row trim_step bounds the worst step error over all codes of both signs and the sign change at 0.18 LSB.
     - trim_step gives 0.072, 0.065 and 0.080 LSB on the extracted gd_trim. A unit left off bit 5 by a missing bottom-plate via is the planted layout fault of gd_trim, and LVS fails on it.
   * - DR13
     - A one-point gain calibration does not remove the common capacitance from the ratio (r− − r+)/(r− + r+), which leaves about 0.31 % of full scale over u = ±0.4.
     - other (the SoC's computation)
     - The SoC computes q = (r− − r+)/(r− + r+ − 2 r_a) with r_a = C_a/C_R from the node capacitance and the nominal C_ref.
     - Covered. gabdiv/ratio.py computes q, and its tests check known answers: a parallel-plate pair gives −u to 1e-9, a factor of 2 in r_a and a swapped sign both fail that answer, and C_ref 5 % off leaves 0.0163 % of full scale after a zero and gain calibration (10 % breaks the bound). From the nine track points of the CI run, q meets (C_D− − C_D+)/(C_D− + C_D+) within 0.016 % of full scale with each corner's node capacitance (the ratio record of the track runs). Over the model records, C_ref from −5 % to +5 % moves q by up to 0.52 % of full scale, nearly all gain, and the calibrated parallel-plate pair keeps 0.015 % to 0.017 % (the ratio record of the model).
   * - DR14
     - CI did not fit its budget once every block is extracted and the model runs more, and a 2-core machine would pass the 120-minute limit.
     - budget wrong
     - CI's CPU time is budgeted at 240 CPU-minutes on 8 cores, with a table of short cycles per item. Long records are make targets, the model fault's row runs at one corner, and a short cycle that grows is made cheaper.
     - The fully extracted channel has 289 MOS devices. The short cycle is held to a 20 ns step again once the CREF snubber removed the convergence failures that the 5 ns limit had hidden, and the model fault is caught at tt by model_ktc. CI's wall time and CPU time are in the README.
   * - DR15
     - The zero-over-temperature bench at the corners draws no mismatch, so it cannot see the followers' offset drift that sets the trimmed zero's drift.
     - other (the figure cannot see its main cause)
     - `make drift` trims at 27 C on the five mismatch samples at tt and reads at 0 C and 70 C.
     - Covered by `make drift` with every block extracted, recorded in the drift record and the datasheet. Over the five samples the worst residual with the 27 C code is 0.381 mV, and the worst drift from the 27 C residual is 55.6 µV (sample 4 at 70 C), against the 6 µV that the corners alone would show. It is a record, not a CI row.

Runs outside CI
---------------

These runs are too long for CI and are make targets. Each record names its commit and says which
cells were extracted.

Crossings (`make crossings`, 23 Dec 2026, every block extracted): each block's shortest bench ran
at mos ff at 3.3 V and 70 C, mos ss at 3.6 V and 0 C, mos ss with bcs passives at 0 C, mos ff with
wcs passives at 70 C and mos ss at 70 C. No figure missed a row or a block budget. The worst cases
were a closing effect of 0.050 mV, an S/H step spread of 0.069 mV and a settling error of 7.1 uV
(all ff MOS at 3.3 V and 70 C), a buffer input headroom of 469 mV and a least phase margin of
68.1 degrees (ss MOS with bcs passives) and a trim step error of 0.080 LSB (every cap bcs place).
No crossing needed a row of its own. The record is the crossings document.

Trim sweep (`make trim-sweep`, 23 Dec 2026, every block extracted): the short cycle ran at every
trim code from −63 to +63 at −9.7 pF and +5.3 pF at ss_cold and ff_hot, 508 runs, and none failed.
The record is the trim sweep document, and the cause of the earlier failures and its mend are in
the channel notes (Time step at the sampling edge).

Convergence (`make convergence`, 23 Dec 2026, every block extracted, at tt): reltol 1e-5 against
1e-4 moved tracking by −4.7 uV, zero_trim by −0.4 uV, function by −0.1 uV, settle by +1.0 nV and
droop by +9.1 nV, each under a tenth of its margin (14.1 uV for tracking, 28.9 uV for zero_trim).
It was not run at ss_cold or ff_hot. The record is in the channel notes (Run time and tolerance).

Mismatch (`make mismatch`, 23 Dec 2026, every block extracted): over 30 fixed-seed samples at tt,
tracking worst 0.130 mV (mean 0.099 mV, sigma 0.010 mV) and the residual zero after trim worst
0.389 mV (mean 0.325 mV, sigma 0.042 mV). No sample failed. The record, with the earlier runs, is
in the design notes (Mismatch sweep).
