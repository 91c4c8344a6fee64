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

Review of the first cut
-----------------------

The first whole circuit was reviewed from its netlists, benches, logic, flow and configuration,
one clean-clone CI run and the tt waveforms of the function bench. Its findings on the circuits
and benches are below. Figures are from the runs named in each row.

.. list-table::
   :header-rows: 1
   :widths: 6 10 34 30 20

   * - ID
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - R2
     - serious
     - S4 reached 1.947 V gate to top plate at ff_hot and -40 C, judged only from 420 ns. Judged
       from reset release the schematic gave 2.21 V at tt, in the first holds after reset, where
       the reset state left the outputs at 1.51 V and the OTA inputs near ground.
     - The outputs are tied to VCM while neither path holds (HR, 0.2 to 0.35 ns), so an input
       plate steps by little more than its own sample about VCM. During reset the OTA inputs go to VCMI and the
       CMFB node to VBN, so reset leaves every capacitor with its balanced charge.
     - settling bench, every corner at -40 and 85 C, judged from reset release (switch_oxide);
       doc/notes/analog_handover_reset.md
   * - R3
     - moderate
     - The oxide of the bootstrapped S3 was never judged, and a bound by reading gave 1.97 V.
     - The settling bench prints the largest gate-to-source and gate-to-drain voltage of all
       four S1 and all four S3 in the whole circuit.
     - settling bench, every corner at -40 and 85 C (boost_switch_oxide, at most 1.95 V)
   * - R4
     - serious
     - A flat output gave settle_ns = 0, which met 22 ns.
     - The bench fails on a step under 0.95 V and on an output that never leaves the 1 mV band,
       and times each hold from its hold phase as well as from CLK. The input now steps 5 ns
       after the sampling edge, so the feedthrough of the step through the drawn sampler's
       wiring (1.3 mV at tt) falls inside the step response it belongs to.
     - settling bench (settling, settle_from_hold_ns printed)
   * - R5
     - serious
     - loop.sp and noise.sp copied S1 to S4 and Cs inline, so the extracted sampler never reached
       the loop and noise rows.
     - Both decks include benches/hold_setup.inc, which instantiates sampler and flip_switches and
       checks the operating point against the settled transient. The function and spectrum decks
       share one stimulus include.
     - loop and noise benches at every corner, on the extracted sampler
   * - R6
     - moderate
     - The procedure stopped after one neighbour code, so an offset of two steps would be accepted
       with a step of skew left.
     - The procedure keeps stepping toward the smaller residual while it exceeds half a step,
       for at most three more captures in mode both. Where the residual changes sign it takes the
       better of the two codes. A residual that grows, the bound, or a code outside 0 to 31
       raise an error.
     - procedure tests (walk_two_steps, walk_crosses, walk_crosses_back, walk_grows, walk_bound,
       walk_out_of_range); spectrum bench
   * - R7
     - moderate
     - The spectrum decks ran at the default reltol while the procedure decides at half a step,
       and the trim bench had seen 5 to 6 ps of integration error at that tolerance.
     - One tt spectrum rerun at reltol 1e-4 moved the single-path skews by about 2 ps, the code
       from 16 to 15 and the alias spur from -81.5 to -85.3 dBc, so the spectrum and function
       decks now run at reltol 1e-4 with KLU and steps of up to 200 ps.
     - doc/notes/spectrum_tolerance.md
   * - R8
     - moderate
     - m= on kit devices leaves mult at 1, so 12 to 120 parallel copies got one unit's mismatch.
     - Every kit device with m= carries the same mult=.
     - spectrum and mismatch record with fixed seeds
   * - R9
     - moderate
     - The CMFB made its own HAB and HBB with minimum inverters, 40 to 80 ps late at ss_cold.
     - cmfb takes HAB and HBB from the clock generator.
     - loop and settling benches at every corner

The same review found the following in the sequencer's logic bench, its flow and its
constraints. The flow figures are from one run of the flow script (``signoff sim
signoff/outphase_hold.toml flow --corner tt``), the clock figures from the clock timing bench
at tt, ss_cold and ff_hot.

.. list-table::
   :header-rows: 1
   :widths: 6 10 34 30 20

   * - ID
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - F1
     - serious
     - The slow and fast corners were both timed with the flow's typical SPEF, so the hold
       slack of 0.102 ns at the fast corner was never shown at min RC.
     - The flow script extracts the routed block again for every corner with OpenRCX and the
       kit's RC rules, max at slow_cold and slow_hot, min at fast, and prints the rules of each
       corner. With them setup is 16.200 ns at slow_cold and hold 0.097 ns at fast.
     - flow_setup, flow_hold
   * - F2
     - serious
     - OpenSTA's worst slack is infinite when no path is constrained. With the clock port
       renamed, flow_setup and flow_hold passed on a slack of about 1e30 ns.
     - A corner with an unconstrained endpoint, with no timed endpoint or with an infinite
       slack gives no slack, which fails both rows. The tester pins had only a false path, which
       left their first synchroniser stages unconstrained. They now get a clocked arrival and a
       20 ns budget, so all 50 timed endpoints of 55 are counted at every corner and the other
       five carry no timing check.
     - flow_setup, flow_hold; planted fault clock_port_renamed (3 timed endpoints and 28
       unconstrained at every corner, no slack)
   * - F3
     - serious
     - The routed sequencer got only the router's own DRC, and the stock ``make lvs``, which
       fails as installed, was left out without saying so.
     - The flow script runs the kit's KLayout DRC on the final GDS on one thread, with pin
       shapes moved to the drawing datatype, and adds its errors to the violations. Magic
       extracts the GDS and netgen compares it with the final netlist, with supply pins, under
       the kit's setup. Both give 0.
     - flow_routed (drc_errors printed), flow_lvs
   * - F4
     - moderate
     - Deleting the reset of blank or of samples from rtl/sequencer.sv still gave 0 failures
       and 0 unknowns, because the reset test read the outputs only.
     - The testbench also reads the synchronisers, request_held, blank and samples at every
       check after the first reset and counts an unknown in reset_unknowns.
     - sequencer_reset; planted faults reset_blank_removed (7 unknowns) and
       reset_samples_removed (42 unknowns)
   * - F5
     - moderate
     - The cosim deck printed cosim_checks, but no row judged it, so a strobe loop that stopped
       early would pass. The constraints' PHASE and retiming assumptions were never measured,
       and doc/sequencer.md said the kit's slow libraries stop at 1.60 V.
     - The deck counts the rising CLK edges of its own run (412) and adds a shortfall below
       ten checks per edge to cosim_errors. The clock timing bench measures PHASE at 0.37 to
       0.68 ns after the falling edge and takes every enable change placed 2 ns before it. The
       constraints' earliest PHASE was 0.5 ns, above the 0.37 ns at ff_hot, and is now 0.2 ns.
       The document names the 1.76 V slow library and gives 1.60 V as the pessimistic choice.
     - sequencer_cosim, with planted fault cosim_strobes_cut (40 checks short, 40 errors);
       clock_phase_delay, clock_phase_early, clock_retime at every corner;
       doc/notes/sequencer_constraints.md

Review of the output reset
--------------------------

The output reset between the holds and the balanced reset state (HR and RS, R2) changed the
architecture after its review, so they were reviewed on their own, from the specification, the
plan and the change, by a reviewer who had no part in it. It ran whole-circuit transients from
reset at ss_cold and ff_hot on the schematic sampler. HR has no glitch and never overlaps the
hold that ends, no held charge is lost, the new switches stay within their oxide limit and leak
about 3 pA, and a disabled path's hold phases still get their reset pulses.

.. list-table::
   :header-rows: 1
   :widths: 6 10 34 30 20

   * - ID
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - R10
     - moderate
     - At ss_cold the output common mode is 190 mV below VCM from reset release through the first
       A hold (55 mV still at 229 ns), and 76 mV above it at ff_hot. The OTA balances 28 mV away
       from VBN, and the sense capacitors pass only about 0.15 of an output step to the CMFB node,
       so the first four or five samples after reset are off in common mode. No binding figure is
       read there.
     - Not removed. The first five holds after reset are declared invalid in the datasheet, and
       a row judges the holds from the sixth on: within 5 mV of the settled common mode. A CMFB
       reference from a replica of the folded-cascode half circuit would remove the cause.
     - reset_common_mode on the settling bench, every corner at -40 and 85 C;
       doc/notes/analog_reset_common_mode.md
   * - R11
     - minor
     - A run with the sampler's schematic (``signoff sim --schematic``) has no input-wire load,
       since the sampler's wire estimate left cells/wires.spice with its layout.
     - Stated in cells/wires.spice; about 3 ps of time constant behind the 100 Ohm source.
     - none

Review of the built specification
---------------------------------

The release of the whole specification was reviewed from one clean-clone CI run, from the layout
script, the extracted sampler, the model, the faults, the benches and the datasheet, and from the
run's model parameters and settling waveforms. The findings and what now covers each are below.

.. list-table::
   :header-rows: 1
   :widths: 6 10 34 30 20

   * - ID
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - R12
     - serious
     - A held sample carries about 0.17 % of the step from the previous sample (1.7 mV at tt,
       85 C between alternating and steady input). The settling row times against its own end
       value and the sine rows see a filter common to both paths, so no row saw it.
     - Traced to the OTA inputs between two holds. S3's boosted gate started to fall one inverter
       ahead of S4, and its kick into the input plate reached the OTA input, which carried it
       into the next path's hold (an ideal short of VIP to VIN in that gap removed it). S3 now
       takes its phases through four inverters and opens about 0.1 ns after S4. With the flip
       switches' schematic the memory fell from 1.4 to 2.5 mV to 0.25 to 0.39 mV. With the
       flip switches drawn it read up to 1.05 mV (ff_hot, -40 C, CI run of 041e5b6). Two
       crossed series pairs of NMOS gated by HAB and HBB now short VIP to VIN while neither
       path holds, which brought it to 0.13 to 0.28 mV at the three corners (commit 9ef6004,
       and the same in the clean-clone CI run of 3c908e9). Without mismatch the procedure now
       reads path offsets of -0.33 and +0.14 mV at tt from the single-path captures (-0.55 and
       +0.24 mV on 041e5b6).
     - step_memory on the settling bench, every corner at -40 and 85 C;
       doc/notes/analog_step_memory.md
   * - R13
     - serious
     - The model's delay of B against A at code 16 and its path gain error sat at the hold
       deck's numerical noise (2.96, -2.70 and 1.05 ps, 72, -169 and 15 ppm at tt, ss_cold and
       ff_hot against a trim table of 1.83, 2.29 and 1.38 ps).
     - The hold deck runs at the trim deck's tolerance (reltol 1e-5, trtol 1) with five DC
       levels. The model bench reads whether a run has mismatch from its header and fails when,
       without mismatch, its skew at code 16 leaves the trim table by more than 1 ps. Without
       mismatch it now reads 1.94, 2.27 and 1.66 ps and 5.3, 2.1 and 7.0 ppm, against the
       transistors' 1.86, 2.52 and 1.65 ps and 0.9 to 6.2 ppm. doc/model_records.md was made
       again, and doc/model_mismatch_tt.md and the transistor record doc/mismatch_tt.md were
       both made on commit b418bef: the median alias spurs of the 30 model samples and the 10
       transistor samples are -85.4 and -85.0 dBc (-81.9 and -84.6 dBc before), with gain
       errors of the model samples within 44 ppm (330 ppm before).
     - model bench (skew_departure_ps and its error exit); tests/test_model.py;
       doc/notes/model_hold_tolerance.md
   * - R14
     - serious
     - At codes 11 and 19 both sides read about 20 ps of skew from the same trim deck, so an
       8 ps model skew error passed model_agreement.
     - Own row comparing the residual skew that the procedure's fit reads in the two
       whole-circuit decks with the model's skew at those codes. ``make model-comparison``
       runs the same comparison at ss_cold and ff_hot: 0.09 and 0.39 ps.
     - model_skew_agreement at tt (at most 1.5 ps); doc/model_comparison.md
   * - R15
     - serious
     - The fault meant to move a model figure (trim_unit_wide) failed a transistor row, and no
       model row was rerun under it.
     - Own row on the largest step of the skew table the model uses, at ff_hot, where the model
       bench simulates no whole circuit. Under the fault it reads 17.3 ps against 10 ps.
     - model_trim_step; fault trim_unit_wide
   * - R16
     - moderate
     - Drawing S1 cost 10 dB of SFDR at tt and 23 dB at ss_cold (96.5 to 73.1 dB), all HD3.
     - The loss is in tracking. Adding the extracted load of the boosted gate (14.3 fF) and of
       BT (7.7 fF) to the schematic reproduced it, so the boost fell and S1's resistance
       followed the signal. The bootstrapped switch was redrawn with shorter G and BT wiring, a
       compact BT well under the boost capacitor and no gate-ring side by the guard ring: G
       from 15.5 to 11.4 fF and BT from 17.7 to 12.1 fF. Tracking HD3 at ss_cold went from
       -72.8 to -80.2 dBc, and the SFDR at ss_cold from 73.1 dB (CI run of c0508bc) to 80.1 dB
       (CI run of 041e5b6, flip switches also extracted). The boost capacitor was not grown.
     - sfdr at every corner; doc/notes/layout_boost_node_load.md
   * - R17
     - moderate
     - S1 was one 10 um finger gated from one end, about 3.2 kOhm of poly unseen by a C-only
       extraction.
     - S1 and S3 are two 5 um fingers and S2 and S4 four 3 um fingers, each gated from both ends.
     - LVS of both drawn blocks; signoff/sampler.toml and signoff/flip_switches.toml
   * - R18
     - moderate
     - track_skew read 1e-8 ps on a mirrored layout without mismatch, so it could not fail.
     - track_skew and the flip switches' row are judged on fixed-seed mismatch samples (3 and 5).
     - track_skew; path_offset
   * - R19
     - minor
     - trim.sp lacked the clock wire estimate and the CMFB's clock loads; model_cap.sp biased
       the top plates at 0.3 V; the model mismatch record called a gap of medians "within
       3 dB".
     - Both loads added to the trim deck (range at tt 86.7 and 96.3 ps, steps 4.25 to 6.57 ps,
       against 86.7, 96.3 and 4.22 to 6.56 ps before). The capacitance deck takes VCMI from the
       bias block's operating point. The record's wording was corrected.
     - trim rows; model bench (top_plate_v)
   * - R21
     - moderate
     - Found while tracing R12: in steady operation the output common mode settles 30.4 mV below
       VCM at ss_cold, -40 C (19.7 mV below at tt, -40 C, 9.1 mV above at ff_hot, 85 C). The
       ota_op bench holds its outputs at exactly VCM plus and minus the swing, so ota_saturation
       (65.5 mV at ss_cold against 50 mV) does not include that shift.
     - None needed. The finding misread the bench: ota_op models the CMFB's sense capacitors,
       and its operating point leaves nearly the same common-mode offset as the whole circuit, so
       ota_saturation was already judged at the shifted outputs. The bench now prints that offset
       as out_cm_mv.
     - `signoff sim signoff/outphase_hold.toml ota_op --corner tt,ss_cold,ff_hot -j 1`: output
       common mode -29.0 mV from VCM at ss_cold (-40 C), -8.0 mV at tt (27 C) and +9.9 mV at
       ff_hot (85 C), with the margins of the CI run unchanged (65.5, 75.3 and 81.2 mV)
   * - CI
     - serious
     - 63.8 min against 30 min. The faults took 27.3 min, because each trim fault reran the
       8 CPU min trim deck at three corners in turn.
     - The trim faults now rerun a 2 min bench of the trim delay alone, driven and loaded as in
       the clock generator (trim_bits_swapped) and the model bench at ff_hot alone
       (trim_unit_wide). The model takes its skew table from that bench too. The drawn blocks'
       configurations run beside the whole design's. Each bit of the trim delay's load units,
       and its current source, is one device with m and mult, which made every whole-circuit
       deck about a fifth faster with its figures unchanged, and the model bench runs its block
       decks side by side. The clean-clone CI run of 3c908e9 spent 37.3 min in make test (33.3
       min of rows, 3.8 min of faults) and 272 CPU min in all, against 58.4 min on 041e5b6. The twelve
       spectrum runs of the locked rows take 154 of those CPU minutes, so ci_time stays in
       signoff/pending with its three attempts recorded. A fourth attempt held settings against a
       tight reference and found none that keeps the accuracy for less time. With the skew
       estimator added, the clean-clone CI run of 5e059bb took 41.8 min, its 10 min flow running
       alone after every other bench had ended at 28.6 min; its rows now come first among the
       own rows.
     - the README's run time; doc/notes/whole_circuit_run_time.md

Review of the skew estimator
----------------------------

The background skew estimator was reviewed from its reference (outphase_hold/estimator.py) and the
error model alone, before its logic was fixed, by a reviewer who had no part in it and got the
requirements of the mode and the design. Every case ran the reference's closed loop on the tt model
of the clean-clone CI run of 7328973, with the model's noise, mostly at blocks of 2^20 pairs.

.. list-table::
   :header-rows: 1
   :widths: 6 10 34 30 20

   * - ID
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - E1
     - serious
     - A tone at exactly fs/4 carries no skew information, yet it ran the code from 16 to 31 or
       to 0 depending on its phase; from 3 Hz to 30 kHz above fs/4 the code held 6 steps off.
       At code 31 the model's alias spur is -51 dBc.
     - A ceiling: a balance above 0.78 % of the activity gives no vote, since no skew in the
       trim range gives more than 0.4 %. The loop now holds at fs/4. The band up to about
       100 kHz from fs/4, where it holds off its best code, is a stated limit.
     - tests/test_estimator.py; estimator vectors (vote edges); doc/estimator_limits.md
   * - E2
     - serious
     - A component at the mirror of the input about fs/4 (fs/2 - f) reads as skew: 3 MHz with
       7 MHz at -40 dBFS ran 16 to 22, and a harmonic that lands there biases the code by about
       one step at -80 dBc.
     - The ceiling holds mirrors above about -45 dBc. Weaker mirrors, and tones locked to the
       clock whose harmonics land on the mirror, are a stated limit.
     - doc/estimator_limits.md; the datasheet's section on the mode
   * - E3
     - serious
     - A pixel level held for an even number of samples puts every step on one kind of pair and
       ran the code 16 to 22 in 12 blocks.
     - The same ceiling; the loop now holds.
     - doc/estimator_limits.md
   * - E4
     - moderate
     - An input whose power changes from part to part (30 % amplitude modulation at 30 Hz, or
       gating with a 20 ms period) never voted, even 62 ps off.
     - None in the logic, since a weighted spread needs eight wide products a block. The loop
       holds under such inputs, which is stated as a limit.
     - doc/estimator_limits.md
   * - E5
     - moderate
     - Band-limited noise gives a balance of about 100 ps rms a block, so the loop never votes.
     - None: following skew under noise would take about a minute of averaging. Stated as a
       limit; the loop holds.
     - doc/estimator_accuracy.md
   * - E6
     - moderate
     - An input above fs/2 reverses the sign of the balance and runs the code to a rail.
     - Stated as a limit (the input must be band-limited below fs/2). The new at_limit output
       shows the runaway.
     - doc/estimator_limits.md
   * - E7
     - moderate
     - At a rail the code was clamped in silence while the status read stepping; a PHASE one
       sample off ran the code to a rail too.
     - at_limit rises when a step is asked for beyond 0 or 31 and stays high until the estimator
       is off. The datasheet states how PHASE must line up with the codes.
     - estimator vectors (saturation at 0 and 31); tests/test_estimator_vectors.py
   * - E8
     - minor
     - On a full-scale sine from 1 to 7 MHz the dead zone (about 0.4 ps) is smaller than the
       best code's residual, so the code toggles between the two codes around the optimum every
       two blocks and holding never rises.
     - None: both codes keep the model's alias spur under -80 dBc at tt. Stated in the datasheet.
     - doc/estimator_convergence.md
