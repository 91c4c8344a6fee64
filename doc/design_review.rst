Design review
=============

The plan was reviewed before circuit work by reviewers who had only the specification and the
plan. Each finding below is a failing case they worked by hand, the change made to the plan, and
the bench or test that now covers it. A second review of the plan added R1.

.. list-table::
   :header-rows: 1
   :widths: 6 10 34 30 20

   * - ID
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - DR1
     - serious
     - A binary-weighted starving current gives a delay that goes as 1/(x + code). Steps run
       from 8.8 ps to 4.1 ps at tt, the largest step reaches 10.2 to 14.7 ps at ss_cold and the
       range above mid falls to 46 to 59 ps at ff_hot.
     - Linear trim: one starving current of VDD/2 over a res_high_po replica, and binary-weighted
       unit load capacitors switched onto the slewing node (trim_delay).
     - trim bench at every corner (trim_range_low, trim_range_high, trim_step, trim_monotonic)
   * - DR2
     - serious
     - An unwrapped phase difference gives a skew near -110 ns for 45% of input phases; captures
       fitted from their own first sample carry 10.3 ns of false skew per sample of start offset;
       an out-of-range skew is clamped silently to code 0 or 31.
     - Phase wrapped into (-pi, pi]; every capture fitted on absolute CLK indices from reset; an
       out-of-range code raises an error; residual check on the capture in both modes, stepping
       to the neighbouring code while the residual exceeds half a step and shrinks, with at most
       three more captures.
     - procedure tests: both sides of the wrap, shifted capture starts, out-of-range skew, curved
       trim law, two steps in mode both, a residual that changes sign, grows or outlasts the
       bound, missing and garbled captures
   * - DR3
     - serious
     - A VCMI of 0.55 V leaves a PMOS input pair no tail headroom at ss_cold, and gives S2 and
       S4 only 0.3 to 0.5 V of overdrive.
     - pfet_01v8_lvt input pair with its well on the common source; VCMI lowered (then set to
       0.42 V by R1); S2 and S4 sized for 0.45 V of overdrive at ss_cold.
     - ota_op bench at ss_cold and ff_hot at both ends of the output swing (ota_saturation)
   * - DR4
     - serious
     - A transmission gate as S3 at 0.85 V is off on both halves at ss_cold, about 10 kOhm, a
       pole near 80 MHz inside the hold loop and about 55 degrees of lost phase margin.
     - S3 is a bootstrapped NMOS referred to the OTA output.
     - loop bench with S3 at its highest output level, every corner; settling at every corner
   * - DR5
     - serious
     - In hold the OTA inputs and the CMFB node have no DC path, so .op, .ac and .noise would
       linearise a circuit with its common mode at a rail.
     - Loop and noise decks tie those nodes to their operating bias through high-value
       resistors, and fail unless the operating point matches a settled transient within 10 mV.
     - loop and noise benches (op_error_mv)
   * - DR6
     - serious
     - About 450 BSIM4 devices and d_cosim suggest 2.5 to 6 min per 3.6 us of the whole
       circuit, so a trim search per spectrum point would exceed 120 min on two cores.
     - Rate measured first; single-path captures chained in one transient; model compared with
       transistors at tt only.
     - timed whole-circuit run and CI wall time, recorded in the README. The rate came out at
       about 1.75 CPU min per us at tt, and a whole signoff run took 362 CPU min, twice the
       180 CPU min budget, because each spectrum run needs 11 to 15 us of the whole circuit.
   * - DR7
     - moderate
     - A full boost of 0.9 VDD puts 2.1 V across S1's oxide at each track start.
     - Boost of about 0.75 VDD.
     - bootstrap bench at every corner (bootstrap_oxide)
   * - DR8
     - moderate
     - Settling budgeted at ss, 85 C; at ss, -40 C the constant-gm tail falls and the sum
       reaches 19.4 to 20.1 ns against 22 ns.
     - Budget at ss, -40 C, with a tail current that does not fall at cold.
     - settling bench at -40 and 85 C at every corner
   * - DR9
     - moderate
     - On a curved trim law two-point interpolation picks code 7 where 9 is best, leaving 14 ps.
     - Linear trim (DR1) and the residual check (DR2).
     - procedure test with a curved trim law; alias_spur
   * - R1
     - serious
     - At 1.9 V with VCMI at 0.3 V, a held top plate falls to -0.15 V at the hand-over while
       S4's gate is at VDD, so S4 sees 2.05 V across its oxide for several ns near every signal
       peak, and no row would notice.
     - VCMI raised to 0.42 V, within the tail headroom at ss_cold, from a divider of about
       10 kOhm so that it recovers from the first tracking phases after reset. The settling
       bench prints the largest gate-to-plate voltage of S2 and S4, which reached 1.947 V at
       ff_hot and -40 C (schematic), so the margin to 1.95 V is thin.
     - settling bench at every corner and both temperatures (switch_oxide)
