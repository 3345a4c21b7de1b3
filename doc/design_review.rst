Design review
=============

The plan was reviewed before any circuit work. Each finding below was worked through by hand on
the kit's model cards, and the plan was fixed as stated. The last column names the test or run
that covers the finding and its result where it has been run.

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
     - tests/test_trim.py against a synthetic part with the unit at 0.9 and 1.1 of nominal: passes. zero_trim on transistors: open.
   * - DR2
     - S2 and S4 take a voltage-dependent channel charge when they close, which the node-capacitance measurement never sees.
     - degrades tracking margin
     - R_on of S2, S4 allowed up to 600 ohm, and a 0.15 mV budget line.
     - closing bench at tt, ss_cold, ff_hot: -37.0, -23.7, -3.9 fC at 1.15, 1.5, 1.93 V (tt), tracking effect 0.076, 0.067, 0.056 mV.
   * - DR3
     - A dummy on HOLD takes its whole charge from the floating hold node and adds about 1.2 fC/V.
     - degrades tracking margin
     - No dummy on HOLD, Wp/Wn of the track switch chosen for the flattest held charge.
     - sh_step bench: held minus input spreads 0.015, 0.038, 0.008 mV over 1.15 V to 1.93 V at tt, ss_cold, ff_hot.
   * - DR4
     - About 230 channel cycles per CI run at tight tolerances exceed the 30 minute aim.
     - degrades CI
     - Short cycle for track and trim, tolerances from a convergence check.
     - open: the convergence check of the track bench and the CI time are not recorded yet.
   * - DR5
     - A 4 pF hold capacitor gives 36 uV of kT/C at cap bcs.
     - block budget inconsistent
     - C_H = 5 pF (4.5 pF at bcs).
     - noise bench: ktc_uv 30.8, 29.3, 32.4 at tt, ss_cold, ff_hot (70 C). Droop: open.
   * - DR6
     - buffer_pm breaks the loop at INN, but the top cell ties INN to OUT.
     - check cannot run
     - buf_ac runs gd_buf alone.
     - buf_ac: pm_deg 82.5, 82.8, 82.0 at tt, ss_cold, ff_hot.
   * - DR7
     - The beta-multiplier current spans about -35 % to +75 % over corners.
     - block budget inconsistent
     - Buffer margin, headroom and noise shown at both extremes.
     - buf_ac and noise pass at ss_cold and ff_hot. The power bench prints 15.1 uA of bias at tt. Other corners: open.
   * - DR8
     - VREFH present before VDD forward-biases the pad diode into VDD.
     - other (power sequencing)
     - The references ramp with VDD in every bench.
     - startup bench at tt: vrefh_peak_ma 80.7 with the references first, 5e-6 with them ramping. Other corners: open.
   * - DR9
     - A follower's error is (1/A0 + 1/CMRR) times 0.76 V, more than the budget line allowed.
     - budget wrong
     - A0 and CMRR of at least 74 dB.
     - buf_ac: a0_db 81.4, 80.5, 82.0 at tt, ss_cold, ff_hot.
   * - SR1
     - A start-up that injects through a capacitor can leave the core at zero current on a 100 us ramp, and the settled current then looks final.
     - blocks start-up
     - The final current comes from a separate run at full supply guided into the running state, and a ramp that ends more than 5 % away fails.
     - startup bench at tt: both ramps end within 0.0002 % of the running current, t_us 0. Other corners and the planted fault: open.
   * - SR2
     - A trim bit of 7 units instead of 8 passes zero_trim at the five imbalances.
     - degrades residual zero
     - A block row on the worst step error over all codes and both signs, at most 0.18 LSB.
     - trim_dnl bench: 0.0018, 0.0017, 0.0020 LSB at tt, ss_cold, ff_hot on the schematic. Extracted: open.
