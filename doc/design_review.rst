=============================
gayring PLL design review
=============================

1 Findings on the architecture
==============================

The plan was checked against worked cases at the worst corner before any
circuit was drawn. Each finding below gives the failing case, its severity,
the fix carried by the design, and the test or run that covers it. A run
that has not been made stands on the pending list (signoff/pending).

The findings of the first review are listed in the table below.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 1
     - Bands sized for the ring's own spread alone miss 4.5 GHz at ss with
       rscale 1.2 (top band near 3.87 GHz) and miss 3.0 GHz at ff.
     - High
     - Band span follows the product of the ring and tail-current spreads,
       measured with the real bias. Provisional span 1.9 to 7.6 GHz, six bits
       if the product exceeds 4.5:1.
     - Rows range_low, range_high and band_overlap of the blocks bench at
       every corner. The crossing runs of section 7 (rows 38 to 41).
   * - 2
     - A pump current from the beta-multiplier makes Icp·R track 1/(µCox·R),
       which pushes the trimmed bandwidth to 15.3 to 17.4 MHz at ss.
     - High
     - Unit current is 0.25·vdd across a resistor of the filter's type, so
       Icp·R holds and the supply cancels in the trim. Filter 6.0 kΩ, 16 pF,
       0.9 pF, and the model keeps the PFD's sampling delay.
     - Rows bandwidth_low, bandwidth_high and phase_margin of the blocks
       bench (model) at every corner and N = 12 to 18. The blocks bench
       prints the pump current of every trim code at each corner.
   * - 3
     - With the reference gone, DN drains vctrl by about 205 mV in 8 ns at
       tt, the ring may stop, and lor never rises.
     - High
     - The first div_mid sample with no reference toggle raises hold, the
       second raises lor. The ring must run over the pump's whole compliance.
     - Logic bench loss-of-reference cases at eight stop phases at N = 16
       and two at N = 12 and 18. The ring's oscillation from 0 V to vdd on
       bands 0 and 31 at every corner is recorded in
       doc/notes/vco-rail-sweep.md.
   * - 4
     - At ss the first search probe samples the 125 MHz reference flop from a
       153 MHz div_mid, so lor fires and freezes the search.
     - Medium
     - The detector is armed when lock is first declared and disarmed during
       search and calibration.
     - Logic bench cold starts with the ring model at 0.5 and 2 times
       typical, which must end in fault with lor low.
   * - 5
     - The expected count range of a band spans the corners, so an unwanted
       ring mode within 0.54 to 1.86 times the wanted one passes.
     - Medium
     - The ring deck reports the unwanted mode, the divider deck shows an
       overdriven count below range, and a phase-order check is added if the
       modes cannot be told apart by count.
     - Ring mode runs of the blocks bench on bands 0, 16 and 31 at every
       corner. Logic bench wrong-mode cases.
   * - 6
     - A top band that reaches only 4.42 GHz for 4.5 GHz slips a cycle every
       55 reference cycles and still passes a one-in-32 lock test.
     - Medium
     - Reachability is judged from the measured Kvco after calibration, and
       lock needs 64 clean reference cycles.
     - Logic bench cases 2%, 5% and 10% beyond reach, which must end in
       fault without lock.
   * - 7
     - A force level of 0.65·vdd leaves the tuning window at ff, and there
       was no level for the search.
     - Medium
     - Force levels of 0.40, 0.50 and 0.60 of vdd, with force_mid for the
       search, and 1024-cycle counts.
     - The ring table of the blocks bench holds 0.40, 0.50 and 0.60 of vdd
       on every band at every corner. Model bandwidth rows at ff.
   * - 8
     - A binary band search probes the middle band first, which runs at
       6.81 GHz at ff, above the divider's rating.
     - Medium
     - The search walks up from band 0, and the divider is rated to 5.0 GHz
       at every corner.
     - Divider deck of the blocks bench, which divides correctly up to the
       top of its 16 GHz search at every corner. The logic bench's cold
       starts check the highest probe against the divider's rating.
   * - 9
     - About 540 BSIM-CMG devices at 16 ms a step make the loop run 27 to 41
       minutes a corner, and CI could not finish in 30 minutes.
     - Medium
     - The loop bench measures only what it needs, runs about 0.35 µs, and
       is timed first with a 20 ns run at tt.
     - The 20 ns timing run recorded in doc/notes/loop-timing.md, and the
       per-bench times of CI's log.

2 Cases from the second review
==============================

A second reading of the plan raised five cases, each in the logic or the
model. Each is entered below with the rule the part keeps and the case of
the logic bench or the test that runs it.

The cases of the second review are listed in the table below.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Rule for the part
     - Test or run
   * - 10
     - The loss-of-reference detector stays armed in relock. As the loop
       pulls in, div_mid crosses the reference edge, one sample sees no
       toggle, hold rises, lor does not, and the pump is never released.
       One missing edge in lock does the same.
     - High
     - A missing toggle raises hold only while lock is declared. Hold clears
       at the next toggle unless lor is set. The lor function stays armed in
       relock.
     - Logic bench cases lor_return_small_error, lor_return_leading and
       missing_edge.
   * - 11
     - After a long loss at N = 18, leakage drifts vctrl past 0.55 V, the
       ring exceeds the divider's 5.0 GHz, the divider misses edges, and the
       loop rails when the reference returns.
     - High
     - force_mid is closed while lor is set and opened when the sequencer
       releases the pump.
     - Logic bench case long_loss_drift (20 µs at 100 nA of leakage, N =
       18).
   * - 12
     - A ratio write after lock leaves the old band, which cannot reach the
       new frequency, and the loop rails.
     - Medium
     - A ratio write, or no relock within 2 µs with the reference present,
       closes the output gate and restarts from the band search.
     - Logic bench cases ratio_16_to_12 and ratio_16_to_18.
   * - 13
     - An RMS difference over the whole 0.35 µs run passes a transistor loop
       with twice the modelled gain at 9% against the 20% row.
     - Medium
     - The RMS window ends where the model's error first crosses zero, and
       the bench fails if the times to half the step differ by over 20%.
     - tests/test_loop_model.py feeds a response with twice the loop gain,
       which gives 43%, and the loop bench prints model_error_pct.
   * - 14
     - A loop pinned 0.5% off frequency slips every 200 cycles, looks clean
       for 64 cycles when UP is sampled 2 ns late, and is declared locked.
     - Medium
     - Lock detection counts UP or DN pulses wider than about 200 ps. Slips
       after lock is lost with the reference present force a new search.
     - Logic bench cases slip_0.1pct, slip_0.5pct and slip_1pct.

3 Repairs after the first loop
==============================

The first transistor loop was read again against the kit and its own benches.
The faults found, and their repairs, are listed in the table below.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 15
     - The ring's tuning loads (l=320n), tails and floor loads (l=40n) and
       the bias's long devices (l=40n, l=200n) lie outside the kit's one
       gate length. Its cards hold one parameter set at l = 21 nm, so those
       devices were extrapolations that no layout could build.
     - High
     - Every device redrawn at l=20n. Each load branch of the stage is a
       short slvt device at vctrl beside a fixed lvt device biased from a
       copy of the bias current, so the gain stays near the first ring's.
       The bands were re-centred.
     - netrules.py fails any device whose l is not 20n
       (tests/test_netrules.py), and every bench applies the rules to the
       netlist it simulates. Rows range_low, range_high and band_overlap at
       every corner.
   * - 16
     - A synthetic run 100 ppm off frequency printed lock_error_ps = 11.6 ps,
       and one whose divider locked while clk_out ran at 17 times the
       reference printed 6.0 ps.
     - High
     - Over the last 20 reference cycles the loop bench requires exactly 16
       clk_out periods in every reference period, a phase-error slope that
       cannot carry the error out of the 20 ps band within 200 reference
       cycles, and vctrl within 3 mV. A run that misses one fails the bench
       and prints no lock figure.
     - tests/test_loop_figures.py feeds both synthetic runs and a good one.
       tests/test_measure.py holds the slope projection's known answers.
   * - 17
     - The ring deck printed ph1_lag, but nothing read it, so a ring in the
       unwanted mode gave band figures. vco_mode.sp could not run.
     - Medium
     - Every ring window fails when the stage-1 lag is more than 0.05 cycle
       off 0.125. vco_mode.sp includes the top and starts from the unwanted
       mode's 0.375-cycle pattern. On bands 0, 16 and 31 at every corner the
       ring fell back into the wanted mode within about 0.3 ns, so the
       printed ratio is 0 (doc/notes/vco-unwanted-mode.md).
     - tests/test_ring.py. The blocks bench prints unwanted_ratio_band0,
       band16 and band31 at every corner.
   * - 18
     - No bench ran cp.sp, pfd.sp, divider.sp, d2s.sp or vco_mode.sp,
       although the documents cited them.
     - Medium
     - The blocks bench runs them at every corner and prints the model's
       parameters from them. A document figure names the run that printed
       it.
     - Blocks bench at every corner. tests/test_blockdecks.py.
   * - 19
     - At ss and code 16 the sourcing current fell from 35.1 to 28.3 µA over
       0.2 to 0.5 V, and UP/DN mismatch reached -6.2% at 0.5 V.
     - High
     - Each trim bit has its own switch pair of one fin per unit, the
       replica-matching amplifier runs 2.5 µA a side into stacked unit
       loads, and the reference amplifier's load is a stack of three.
     - The blocks bench prints the worst mismatch over codes 4 to 31 at
       0.20, 0.325 and 0.45 V at every corner (within 1.6%).
   * - 20
     - Mutants that swapped the phase-error sign, doubled the spur and power
       window, kept the farther band, paired the wrong sweep points, took
       errors from before the release or took f_low and f_high from the
       first and last band all passed the tests.
     - Medium
     - Known-answer tests of the loop figures, the band search and the band
       table on synthetic data, with extremes in both orders.
     - tests/test_loop_figures.py and tests/test_ring.py.
   * - 21
     - Documents and notes named the build of the simulator and the design
       runs in other terms than the project's, four decks lacked the ruled
       banner, and some scripts began with a usage summary.
     - Low
     - Text rewritten, banners added, usage summaries removed.
     - Read by hand.

4 Findings while building the logic and the model
=================================================

The faults met while the logic, the model and the benches were brought up
are listed in the table below.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 22
     - After a 200 ns loss of reference at N = 12 (band 4, 1.38 GHz/V, trim
       18), vctrl averaged 0.540 V over a reference period in the relock,
       above the pump's 0.522 V compliance at tt, because the free-running
       ring left up to a whole period of phase error to pull in.
     - Medium
     - The release after calibration and after a loss of reference holds the
       ring and the counter in reset for two reference cycles and lets them
       go on a reference edge. The PFD follows on the falling edge half a
       period later, after the counter's early first div edge, so the loop
       starts within about one prescaler cycle of phase
       (doc/notes/rtl-release-phase-alignment.md).
     - Logic bench cases lor_n12_phase2 and lor_n12_phase6.
   * - 23
     - The lock slope check projected the settling tail of a correct loop as
       a straight line and refused it at ss (25.7 ps against 20 ps).
     - Medium
     - The projection lets the slope shrink by the ratio of the slopes of
       the two halves of the window when both share its sign and the later
       one is the smaller. A frequency offset keeps its slope.
     - tests/test_measure.py: a 100 ppm offset gives 88.6 ps, a 100 ns tail
       its last error.
   * - 24
     - The measured fine range is ±4.1% to ±12.9% over the bands and
       corners, below the plan's ±8% on the low bands at every corner and on
       most bands at ss and ff.
     - Low
     - None. The search needs only the overlap of adjacent bands, which is
       at least 43%, and the lock point is predicted from the counted gain.
     - Row band_overlap at every corner.

5 Review of the changed plan
============================

The changed plan (new ring and pump, trim law, release with ring reset,
model assertions and loop checks) was given with the specification to a
reviewer who had no part in it, and who worked its cases by hand. The
findings are listed in the table below, each with what the design now does.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run
   * - 25
     - Four kit buffers give a pulse-width threshold of about 60 to 115 ps
       over the corners, not 200 ps, and the flow's buffer removal would
       take the chain out. At ff the PFD's reset pulse alone comes near it.
     - High
     - Open. The chain's cells and length are set with the flow, where they
       must be kept from removal and their delay read at every corner.
     - Pending as rtl_pulse_delay_chain.
   * - 26
     - The assertion on hold with a force switch closed would fire in a loss
       of reference, where hold, force_mid and lor are high together.
     - High
     - None needed. The assertion holds only outside lor and while the PFD
       is released, and the loss cases pass it.
     - Logic bench loss-of-reference cases.
   * - 27
     - lock would stay high through a loss of reference, since lock is
       judged once a reference cycle.
     - Medium
     - None needed. The status output is lock and not lor.
     - rtl/pll_ctrl.sv, read by hand. No bench case checks it on its own.
   * - 28
     - The trim takes the chord gain between 0.40 and 0.60 of vdd. A lock
       point near 0.30 of vdd, where the local gain is about half the chord
       gain, would bring the bandwidth near 5 MHz.
     - High
     - Open. The lock points of the cold starts lie between 0.33 and 0.42 V
       at every corner and ratio, where the rows hold. A recalibration on
       the force pair around the predicted lock point is not built.
     - Pending as review_lock_point_edge.
   * - 29
     - Between 20 and 45 counts the trim code stays at 31 with no fault, so
       the loop gain could fall to 0.43 times its aim.
     - Medium
     - A gain below 46 counts, where the code would stop at 31, raises
       fault.
     - rtl/pump_trim.sv (GAIN_MIN). No case of the logic bench gives a gain
       between 20 and 46 counts.
   * - 30
     - The loop bench's slope check fails a correct loop at ss, and the
       time to half the step was judged to one reference cycle.
     - Medium
     - The slope projection follows the decay of the tail (row 23). The
       half-step times are interpolated between reference edges.
     - tests/test_measure.py and tests/test_loop_model.py.
   * - 31
     - The count ranges span tt, ss and ff only, but the crossings split the
       device and resistor factors and can land a good ring outside them.
     - Medium
     - The ranges are widened by 15% instead of 5%. In the crossing runs the
       model's cold start failed at ff with 0.665 V and 125 °C and at ff with
       the passives at 1.2 (rows 39 and 41).
     - tests/rtl/test_band_limits.py and ``make crossings``.
   * - 32
     - A restart that resets the ring on the edge that closes the gate could
       pass a short last pulse.
     - Low
     - None needed. A restart or ratio write closes the gate four reference
       cycles before the search resets the ring, and a release follows a
       closed gate.
     - The gate bench will sweep gate_en over the period (pending as gate).

6 Findings on the transistor loop bench
=======================================

The faults met while the loop bench was brought up on the redrawn ring are
listed in the table below.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 33
     - The charge of the ring's start left vctrl about 1 mV off the preset,
       0.1% of frequency at tt, and the loop then undershot a 100 ps step to
       -29 ps at tt and -49 ps at ss with a tail near 100 ns.
     - Medium
     - The bench holds vctrl and the integrating node at the preset through
       100 Ω until the release (doc/notes/loop-start-offset-tail.md).
     - Loop bench at every corner, which prints settle_ns and
       start_offset_mhz.
   * - 34
     - The transistor counter raises div about one prescaler cycle after it
       leaves reset, so a PFD released with the ring meets div first and
       starts from most of a period of error.
     - Medium
     - The logic releases the PFD on the falling reference edge after the
       ring, and the model's counter makes its first edge one prescaler cycle
       after the start (doc/notes/loop-ring-start-release.md).
     - Logic bench, and the loop bench under the logic, where the first
       comparison starts 0.28 to 0.94 ns off and the loop still settles
       (doc/datasheet.rst, section 6.3).
   * - 35
     - At the trimmed codes the loop undershot a 100 ps step by 26% to 47%
       and needed 135 to 150 ns after the release to stay within 20 ps, so
       a whole-loop run with its lock window would cost about 38 minutes of
       CPU a corner.
     - Medium
     - The step is 50 ps, and the bench corrects the held preset by the
       divider's measured frequency before the alignment
       (doc/notes/loop-step-size.md). The loop's settling time stands as a
       figure of the datasheet.
     - Loop bench at every corner (settle_ns).

7 Findings of the wire-load, mismatch and crossing runs
=======================================================

The wire-load runs (``make wires``), the mismatch runs of the blocks bench
and the crossing runs (``make crossings``) found the cases listed in the
table below. Their figures are in doc/wire_loads.rst, doc/crossings.rst and
doc/notes/mismatch-pump-budget.md.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 36
     - With threshold mismatch from sigma_vt_fin on cp and pfd, the pump's
       UP and DN currents differ by up to -32% at tt, -27% at ss and -36% at
       ff (seed 9, code 4), against the 5% that the window allows. The
       replica, the unit reference and the low bits are one-fin devices.
     - High
     - Redrawn: the source and sink units of the trim bits are stacks of
       four 2-fin devices and the replica is 16 units. The worst seed gives
       under 5% at the loop's trim codes and -8.4%, 7.2% and -9.6% at codes 4
       to 7 at tt, ss and ff, where the one-fin unit reference still sets
       it (doc/notes/pump-matching-second-attempt.md).
     - Blocks bench (pump_mismatch_seeds_pct) at every corner, sign-off run
       of commit ce81ffc. Pending as pump_mismatch_seeds for codes 4 to 7.
   * - 37
     - At twice the wire loads lock_error at tt moves from 16.61 to 19.35 ps
       (0.65 ps inside 20 ps) and at ss from 15.21 to 18.14 ps. The ss run
       then failed in the model comparison and the ff run settled too late
       for its lock window.
     - High
     - Not fixed for the loop under the logic, which has not been run at
       twice the loads since. The blocks and gate benches, rerun at twice
       the loads on commits 78945e5 and ff973ea, meet every row at every
       corner (doc/wire_loads.rst).
     - ``make wires`` at tt, ss and ff (doc/wire_loads.rst). Pending as
       wire_load_2x.
   * - 38
     - At ss, 0.665 V and -40 °C the pump deck finds no DC point at codes 28
       and 29.
     - Medium
     - Fixed. The redrawn pump solves there (row 36), and the blocks bench
       at this crossing meets every row (rows 54 and 64).
     - ``make crossings`` (run blocks-ss-cold on commit bdbadbe,
       doc/crossings.rst).
   * - 39
     - At ff, 0.665 V and 125 °C the lowest band starts at 3.305 GHz and the
       bands overlap by 3.9%, so range_low and band_overlap are missed, and
       the model's cold start at N = 12 ends in fault.
     - High
     - Not fixed.
     - ``make crossings`` (run blocks-ff-hot-low). Pending as
       crossing_ff_hot_low.
   * - 40
     - At ss with the passives at 0.8 the model gives a bandwidth of 5.80 MHz
       and a phase margin of 48.2° at N = 18.
     - Medium
     - The pump's reference keeps its gain there (row 55), and the filter
       stays at 6.0 kΩ, 16 pF and 0.9 pF. The trim bench at this crossing
       then gave 8.23 to 10.75 MHz and 53.8° (model, pump of commit
       2224d31). A filter of 20 pF and 0.5 pF gave 61.1° but slowed the
       transistor loop's settling at tt past its lock window.
     - Blocks and trim benches at ss with rscale and cscale at 0.8
       (doc/notes/filter-zero-passives.md).
   * - 41
     - At ff with the passives at 1.2 the model's cold start at N = 12 ends
       in fault. The band order reverses at a control voltage of 0.20 V.
     - Medium
     - Not fixed.
     - ``make crossings`` (run blocks-ff-passives-high). Pending as
       crossing_ff_passives_high.
   * - 42
     - On the worst pump seed the loop under the logic holds a phase offset
       of about -30 ps at ss and -34 ps at ff after it settles, outside the
       20 ps of the lock row, while the nominal loop held 15 to 17 ps at
       every corner. The pump's UP/DN mismatch on that seed is -13.0% at ss
       and -19.5% at ff.
     - High
     - Fixed by the redrawn pump of row 36 with the solver fallback of row
       44. On the worst seed lock_error is 13.45, 8.83 and 5.87 ps and the
       spur -79.5, -73.8 and -60.7 dBc at tt, ss and ff.
     - Loop bench at every corner, sign-off run of commit ce81ffc.
   * - 43
     - The loop under the logic starts from the phase that the restarted
       divider has at the logic's release, 0.28 to 0.94 ns, and waits 64
       clean cycles, so each run lasts 457 to 541 ns and 31 to 49 minutes
       of CPU.
     - Medium
     - Partly fixed. The reference is now moved so that the first error
       lies ahead along the ring's drift by a gain the loop model picks,
       and the bench counts 24 clean cycles, so the runs last 254 to 330 ns
       and 22.6 to 34.8 CPU minutes (doc/notes/loop-logic-aligned-start.md).
       With the pump fault aimed at the trim bench and two benches at a
       time, the whole of CI took 137.8 CPU minutes, of which the loop bench
       took 19.5, 20.8 and 30.3 at tt, ss and ff.
     - Loop bench at every corner, sign-off runs of commits ce81ffc and
       039fddb (datasheet section 9.1).
   * - 44
     - The redrawn pump's deck finds no DC point under KLU at ff for seed 2,
       codes 6 and 7, and at tt for seed 7, codes 10 and 11, so the blocks
       bench stopped.
     - High
     - A pair of codes that KLU solves at fewer than six points is solved
       again under the default solver, and a pair that fails under both
       stops the bench.
     - tests/test_blockdecks.py; blocks bench at ff, sign-off run of commit
       ce81ffc (seed 2, codes 6 and 7 solved under the default solver).
   * - 45
     - The sequencer lifts the pump's hold on the reference edge of the first
       comparison after the release. When the divider leads, the whole first
       pump pulse goes to the dump node (at ff vctrl stayed at 0.36727 V
       through a 470 ps DN pulse), and part of a first UP pulse can be lost
       in the same way.
     - Low
     - Not fixed. The loop bench reads the node capacitance from the first
       pulse that reaches vctrl (doc/notes/loop-model-offset-start.md).
     - Loop bench at ff. Pending as review_release_first_pulse.
   * - 46
     - With the aligned start the loop's disturbance at tt is a first error
       of -27 ps and a ring offset of 1.85 MHz, and the transistor error
       settles onto a static offset of -11 to -30 ps that the model does not
       have, so the model comparison scaled by the model's largest error
       gives 199.8%. At ss the time to half the peak differs by 23.3%.
     - Medium
     - Not fixed. The comparison is met at ff (8.7%).
     - Loop bench at every corner, sign-off run of commit ce81ffc. Pending
       as pll:spec:model_agreement.
   * - 47
     - At twice the wire loads the loop under the logic failed at tt (the
       phase error's slope would carry it 90.4 ps within 200 cycles, start
       gain at the top of its range) and at ff (settled 316 ns after the
       release, inside the lock window), because the run is cut to the
       settling that the 1x start needs. ss locked within 8.89 ps.
     - Medium
     - Not fixed.
     - ``make wires CORNER=C WIRE_BENCHES=loop`` on commit ce60cf2. Pending as
       wire_load_2x.

8 Findings of the flow, the gate bench and the release runs
===========================================================

The flow of the logic, the clock-gate bench, the trim bench and the
regenerated wire-load and crossing runs met the cases listed in the table
below.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 48
     - The stock flow removes buffers (``remove_buffers`` in global
       placement, unbuffering in floorplan repair), so the lock detector's
       four-buffer pulse-width chain would leave the wide-pulse flop racing
       its own data. The platform's DONT_USE_CELLS pattern also bars the
       chain's HB4xp67 cell.
     - High
     - The chain's instances and nets are held with ``set_dont_touch``
       before floorplan, and the flow's DONT_USE_CELLS lets HB4xp67 through
       while keeping the rest of the platform's list. The bench fails if a
       chain stage of the synthesised netlist is missing after routing.
     - Flow bench (eight chain stages in 6_final.v); tests/test_flow_bench.py.
   * - 49
     - With the chains held, the clock tree builder stopped with ODB-0370
       when it tried to buffer the PFD pulse nets ahead of them.
     - Medium
     - The tree is built for ref_clk and div_mid alone. The pulses are
       clocks of their own, asynchronous to both, and the port-to-D path of
       each wide-pulse flop is the pulse-width test itself.
     - Flow bench, doc/notes/flow-bring-up.md.
   * - 50
     - The routed chain delays 156.4 ps at the fast and 324.3 ps at the slow
       library corner, so a clean cycle at the fast corner allows less than
       the 200 ps that a 100 ps phase hit with reset pulse and offset needs.
     - Medium
     - Not fixed. The chain length is unchanged.
     - Flow bench (chain_delay_fast_ps, chain_delay_slow_ps). Pending as
       rtl_pulse_delay_chain.
   * - 51
     - The planted pump fault was aimed at bandwidth_high, whose bench is the
       blocks bench, so CI reran the ring's kick, table, noise and mismatch
       runs at every corner under the fault, about 40 CPU minutes.
     - Medium
     - The trim bench runs the pump at every code and the ring at the bands
       of the logic's search, then the logic's count rules and the loop
       equations at N = 16, in about one CPU minute a corner. Its rows hold
       the specification's bandwidth and margin limits, and the pump fault
       is aimed at trim_bandwidth_high. At the blocks bench's start the two
       benches agree within 0.05% in Kvco and 0.03% in bandwidth.
     - Trim bench at every corner; the fault caught at tt and ff
       (doc/notes/trim-bench.md).
   * - 52
     - With every wire load doubled at ss, gate_en from the minimum logic
       inverter reached the gate 107 ps after its source edge, and a rising
       toggle's window of four periods then held fewer than two output
       crossings, so the gate bench stopped.
     - Low
     - The bench allows gate_en one clock period to follow its source and
       spaces its toggles five periods apart. The doubled-load run at ss
       then gave 118.9 ps.
     - ``make wires CORNER=ss CWIRE=0.3e-15 WIRE_BENCHES=gate`` on commit
       46e3001; tests/test_gate_bench.py.
   * - 53
     - At ff the stepped ring runs read a band 0.10 to 0.13% apart at 0.294
       and 0.3675 V when its control voltages are taken upward rather than
       downward, which moved one local Kvco by 2.5%.
     - Low
     - Not fixed. The trim bench takes each band in the table run's
       direction, so it matches the blocks bench.
     - doc/notes/trim-ring-direction.md. Pending as ring_sweep_direction.
   * - 54
     - At ss, 0.665 V and -40 °C the redrawn pump now solves, but the buffer
       deck finds no operating point for its input capacitance, so the
       crossing prints no pump, model or noise row.
     - Medium
     - Fixed. The buffer deck solves on the circuits since commit 89b3b04
       (doc/notes/crossing-runs.md), and the whole bench meets every row.
     - ``make crossings`` (run blocks-ss-cold on commit bdbadbe,
       doc/crossings.rst).


9 Findings of the review of the loop with its noise budget
==========================================================

A review of the loop at commit 62ce415, made by reading the circuits and
the budget and by small runs of its own, found the cases listed in the
table below. Each was mended in the analog blocks or the budget, and the
figures name the run that gave them.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 55
     - At ss, 0.665 V and -40 °C the pump's reference amplifier has 48 mV
       across its input devices, and the unit current at code 16 is 13% low.
       At ss with the passives at 0.8 it is 41% low.
     - Medium
     - Half of vdd is forced across 140 kΩ, and the unit source is drawn like
       a trim unit with its closed switch. The unit current is within 1.4% of
       0.25·vdd/(70 kΩ·rscale) at every corner and crossing but ss with the
       passives at 0.8 (-3.0%).
     - The blocks bench prints pump_unit_ua and pump_unit_error_pct at every
       corner (doc/notes/cp-reference-headroom.md); tests/test_blockdecks.py.
   * - 56
     - The beta multiplier leaves about 17 nV/√Hz of white noise on vbn, and
       the ring moves about 30 GHz/V with vbn, near eight times its Kvco.
       Through the trimmed loop that alone gives about 13 ps, and the budget
       held vbn with an ideal source and had no bias term.
     - Critical
     - vbn reaches the tails through 10 kΩ·rscale and 130 pF·cscale (122 kHz,
       191 kHz at ff). The budget adds a bias term from the bias cell's own
       .noise at vbn, loaded by the ring, times the ring's sensitivity to
       vbn measured in its own runs at the lock point, and prints the
       ring's sensitivities to vctrl and the supply beside it. The first
       run of the budget with the term, on the unfiltered bias, gave 12.42
       ps from the bias alone at tt.
     - Blocks bench at every corner (jitter_bias_ps, the sensitivity lines);
       tests/test_noise.py and tests/test_noise_budget.py hold the bias term
       and the loop's shaping of A/f² to within 2% of Aπ/(4ζfn), and fail
       when the shaping is changed to 1/(1+0.5G) or 1/(1+2G).
   * - 57
     - No device carried junction areas, so no node held junction
       capacitance.
     - High
     - Every device carries asej, adej, psej and pdej per fin from the
       design rules (datasheet section 2.1). At tt the ring ran about 8%
       slower on the same circuit (blocks bench on commit 3b6b213).
     - benches/netrules.py and tests/test_netrules.py fail a device without
       them, in the cells and the bench decks; doc/notes/junction-areas.md.
   * - 58
     - At ff, 0.665 V and 125 °C the multiplier's current rose 30% above its
       ff value, band 0 started at 3.305 GHz and the bands overlapped by
       3.9%.
     - High
     - A current that falls with temperature is summed with the
       multiplier's at the output diode, so the output holds within +4.7%
       and -6.9% over supply and temperature at every process and passives
       setting, and the ring's base fixed loads were cut from 16 to 12 fins.
       The ring table at the crossing then gave 2.837 to 7.093 GHz with
       33.9% overlap (schematic, ring runs outside signoff).
     - ``make crossings`` (run blocks-ff-hot-low); benches/bias_bench.py
       (doc/notes/bias-temperature.md, doc/notes/vco-ff-hot-low-overlap.md).
   * - 59
     - A vbn filter of 200 kHz or below takes about a microsecond per time
       constant, so after a 1 µs bias wait the first counts ran 30 to 60%
       slow, and band switches that moved tail gates between vbn and vss
       shared charge with the filter's capacitor.
     - High
     - The sequencer waits 3072 reference cycles (12.29 µs), past the 10.84
       µs that vbn took to settle to 1% at ss. Every tail gate sits on vbn
       for good, and each tail has a source switch with its mirror's fins.
     - ``make bias-step CORNER=ss`` (bias and ring through the wait, the
       release and a band step from 15 to 16, schematic, main at commit
       1d948c0): vbn within 0.54% of its operating point at the release
       and within 0.55% through both counts, the ring at 3.70 GHz on band
       15 and 3.93 GHz on band 16;
       doc/notes/vco-band-switch-charge.md, doc/notes/bias-wait.md.
   * - 60
     - On the doubled ring and the filtered bias the loop under the logic
       holds a static phase error of -32 ps at tt and -48 ps at ff, with
       the DN pulse 27 to 41 ps wider than UP, against the lock row's 20
       ps. The earlier pump gives the same error at tt, and the running
       ring draws no net current from vctrl.
     - High
     - The cause was the dump buffer. With the worst pump seed, the die's UP
       and DN difference (1.2 µA at tt) flows into the dump node, and the
       buffer's 1.25 µA tails could not take it. The dump node drifted from
       vctrl, and each pulse then shared the same charge. The buffer now has
       12-fin tails of about 15 µA a half, 24-fin input pairs and 12-fin
       loads. The second cause lay in the loop deck: the logic held the
       bias off for the first nanosecond of reset, and vbn then rose
       through its 1.3 µs filter for the whole run, a frequency ramp that
       the loop tracked with a steady error. On the chip the 12.29 µs bias
       wait settles the filter, so the deck now enables the bias from the
       start, and the bench checks the logic's own bias_en.
     - ``make cp-offset CORNER=tt SEED=4 CODE=10 VCTRL=0.3669`` (PFD and pump
       alone, vctrl held): before the fix the dump node moved 18.6 mV within
       the window; after it the dump settled within 2.12 mV of vctrl and the
       zero of the net charge lay at -5.07 ps. Runs of the tt loop deck
       with the bias enabled from the start ended at -9.5 ps (seed 4) and
       -12.2 ps (no mismatch), against -26.0 ps with the bias from the
       logic (doc/notes/loop-tt-static-offset.md).
   * - 61
     - At all four crossings band 0 runs from 1.50 to 2.84 GHz, outside the
       band-search count ranges taken from the three corners, so the
       model's cold start at N = 12 ends in fault and no model row is
       printed there.
     - Medium
     - The ranges are taken over the corners and the four crossing ring
       tables with a 10% margin, and the generator fails unless they reject
       the typical ring at half and double speed and a dead ring. The lock
       point check extrapolates to 0.35 of vdd instead of 0.30, because the
       flattening curves had let a top band 2% short pass as reaching and
       the loop ran to the rail. At ff, 0.665 V and 125 °C the cold start
       at N = 12 still ends in fault, now with cause gain on band 0.
     - Logic bench cases out_of_reach_2pct (cause reach),
       cold_start_ring_half and cold_start_ring_double (cause range),
       tests/rtl/test_band_limits.py, and ``make crossings`` on commit
       b7d08f4 (doc/notes/band-search-crossings.md).
   * - 62
     - At ff with rscale and cscale at 1.2 each ring band falls steeply from
       0.20 to 0.37 V and then flattens, so the trim bench's starts count
       gains from 1.04 to 5.24 GHz/V, and the trimmed loop at N = 16 gives
       2.36 to 15.74 MHz and 48.2 deg.
     - High
     - Not fixed after three attempts. The tuning devices carry a current
       set by vdd - vctrl alone, 0.85 of the tail at 0.2 V there against
       0.56 at ff. Feeding them from a degenerated pair whose tails follow
       the bias met the trim rows there (10.94 to 11.49 MHz, 58.2 deg), but
       the blocks bench at ff then stopped before its jitter row, so the
       change is not kept. The other three crossings meet the trimmed
       loop's rows.
     - ``make crossings CROSSING_BENCHES=trim`` on commit c0c2c54 (doc/crossings.rst)
       and the attempts of doc/notes/vco-tuning-passives-high.md. Pending
       as crossing_ff_passives_high.
   * - 63
     - Every run folder ran the bias operating point, so the gate bench,
       whose netlist holds no bias cell, stopped at tt in CI and the
       planted latch fault could catch nothing.
     - High
     - A corner writes bias.spice only where its bench takes the bias
       cell.
     - tests/test_bench.py (a case with the bias and one without); the
       sign-off run of commit dd5b40d gave gate_pulse 121.5 ps and caught
       gate_latch_phase (doc/notes/gate-bench-bias-op.md).
   * - 64
     - At ss, 0.665 V and -40 °C the ring noise bench's stepped, supply and
       kick runs scattered 3.1 to 4.0 fs about their grid at 150 steps a
       cycle, past the 3 fs check, although the ring had settled, so the
       blocks bench stopped before its jitter row.
     - Medium
     - A run that fails its grid check is made again at half the step (and
       the stepped run with twice the settling), up to a fixed count. At
       tt every part passed on its first run, with decks byte-equal to
       those before. jitter_ps at this crossing is 3.31.
     - tests/test_ring_noise.py, ``make crossings`` (run blocks-ss-cold on
       commit bdbadbe, doc/notes/noise-step-settling.md).
   * - 65
     - The loop bench ran the whole ring table, the unwanted modes, the
       pump at every code and the model's cold start only to find its
       start, about 5 to 10 CPU minutes a corner, and CI stood at 149.9 of
       its 150 CPU minutes.
     - Medium
     - The start comes from the logic's rules on three ring runs near the
       committed table's band. The loop bench at ff took 27.29 minutes
       against 31.44, but the whole run took 157.5 CPU minutes on a machine
       that took a fifth more CPU a simulated step. Not fixed.
     - tests/test_calibration.py, the sign-off run of commit d896233
       (datasheet section 9.1, doc/notes/loop-start-cost.md). Pending as
       ci_cpu_time.

10 Findings on lock, release and the model comparison
=====================================================

A reading of the loop and its logic at commit 78945e5, with short runs of
single blocks, mutations of the logic and the measurement code in a copy,
and loop runs under the logic, found the cases listed in the table below.
Each row names the test or run that covers its fix.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 66
     - The stock flow's remove_buffers deleted an unprotected pulse-width
       chain, and the kept chain of four HB4xp67 delayed 156.4 ps at the
       fast library, below the 184.5 ps that a 60 ps reset pulse, a 24.5
       ps static error and a 100 ps phase hit add up to.
     - High
     - Fifteen BUFx12 stages a chain (slow-to-fast ratio 1.90 against 2.07
       for the hold buffers), held with set_dont_touch. Fourteen stages
       gave 212.6 ps, but the XNOR and the flop's setup take about 30 ps
       off the chain, so the widest clean pulse stayed at 184 to 194 ps.
       The flow bench takes the shorter chain at the fast library and the
       longer at the slow one, and fails when a stage is removed, resized
       or not reported.
     - Rows chain_delay_fast (228.2 ps, at least 200) and chain_delay_slow
       (434.2 ps, at most 450) of ``signoff sim signoff/pll.toml flow`` on
       commit 97472b6 (layout); tests/test_flow_bench.py;
       doc/notes/lock-chain-delay.md.
   * - 67
     - A loop 0.1% off frequency stays clean for about 83 cycles as its
       error passes through zero, so a 64-cycle rule declared it locked,
       each brief lock cleared the count of failed searches, and the
       sequencer never raised fault. The run counter was seven bits
       compared with 7'(LOCK_CYCLES-1), so a count of 256 would have
       locked after 128 cycles. A qualification by divider counts was
       proposed in the wrong unit.
     - High
     - Lock after 256 consecutive clean cycles on a nine-bit run counter,
       lost on the first unclean cycle, no count qualification, and the
       count of failed searches cleared only after 65536 cycles of held
       lock.
     - Logic bench (``make logic``, model, commit 905fc46): slip cases at
       0.1% and 0.5% and at the edge of 0.0808% whose error passes through
       zero, with the chain at 450 ps, never show lock and end in fault
       with cause no lock after three searches; every cold start asserts
       lock 259 cycles after its last unclean cycle. With the threshold at
       500 ps in a copy, 8 cases failed; with a seven-bit counter in a
       copy, lock came after 131 cycles and two slip cases showed lock.
       The 0.05% slip with the chain at 450 ps stays clean for 402 cycles
       and shows lock, a listed miss (doc/notes/logic-slow-slip.md),
       pending as logic_slow_slip.
   * - 68
     - hold fell one reference edge after the PFD left reset, so a leading
       divider's first DN pulse went to the dump node (470 ps lost at ff),
       in the cold start and in the relock after a loss of reference.
     - Medium
     - hold falls on the edge that releases the ring, and pfd_rst falls
       half a reference period later (commit cdad4b0).
     - The model asserts at every release that the PFD left reset with
       hold low; with the old order in a copy, 40 of 49 logic bench cases
       failed on that assertion (doc/notes/logic-release-order.md). The
       loop bench's first-pulse check on transistors is in row 71.
   * - 69
     - A write of the manual-mode bit in lock moved the band to 0 on the
       write edge with lock and the gate still up, and a false loss of
       reference followed 18 ns later.
     - Medium
     - The mode is taken at START, a change of it restarts the sequence,
       the load bits are written at START with the counter held in reset,
       and STATUS reads lock through a synchroniser.
     - Logic bench cases manual_mode_in_lock, manual_mode_in_search and
       manual_mode_in_bias_wait. With the band following the mode
       register at once in a copy, manual_mode_in_lock failed.
   * - 70
     - 16 ns of edges, about 0.8 µs of settling, 64 clean cycles and a
       count qualification reopened the gate about 5.2 µs after the
       reference returned, against the 2 µs relock row.
     - High
     - 256 clean cycles without a count qualification, a restart timer of
       1000 reference cycles (4 µs), and relock measured in the model from
       the reference's return to the reopening of the output gate.
     - Logic bench loss-of-reference cases reopen the gate 1.13 to 1.26 µs
       after the return; relock_us of the blocks bench (model).
   * - 71
     - model_agreement read 199.8% at tt because the comparison scored the
       loop's start, led by the ring's offset and a static error of about
       -13 ps, and not its response to a phase step. The capacitance on
       vctrl came from one pump pulse of the same run (4.56 pF at ss
       against C2 of 1.08 pF), so it absorbed pump errors, and the run
       stopped a fixed 92 ns after the logic's shortened lock.
     - High
     - The run goes on in steps of 20 reference cycles until the bench's
       own checks pass (an exact count in every divider period, a bounded
       slope and a still vctrl), at most three steps. The reference then
       moves 100 ps late in its low phase, and the model's response to
       the same step from lock is compared with the transistor response
       less its mean error over the 20 cycles before the step. The node
       capacitance comes from a block deck of the pump, filter and
       running ring at the lock point, and the static offset is printed
       as its own figure.
     - model_error_pct 7.34% at tt in the sign-off run of commit deecba7
       in CI, and the ss and ff figures of datasheet section 6.3;
       tests/test_loop_model.py (a pure static offset scores 0, twice the
       gain fails, 1.2 times passes, a 1.5 times pump error is scored),
       tests/test_loop_figures.py (a clock edge on a divider boundary),
       tests/test_vctrl_node.py, tests/test_spice_pipe.py.
   * - 72
     - The transistor run could not wait for the product's 256 clean
       cycles and a phase step within 30 CPU minutes a corner, and a
       budget computed from the run's measured CPU time would have made
       the verdict hang on the machine's speed.
     - High
     - The run's logic is built with a lock count of 24, the settling
       steps are limited by count, 19 cycles run after the step (20 ns
       past the latest first zero crossing of the model seen), and the
       run's CPU time is printed and recorded.
     - loop_run_cpu_min of the loop bench at each corner (datasheet
       sections 6.3 and 9.1).
   * - 73
     - A 100 ps phase hit adds to the reset pulse and the static offset,
       and a chain sized only above those two would break lock at the
       fast corner on the first pulse after the hit.
     - Medium
     - The chain of row 66, and the loop bench fails when lock falls
       between the settling window and the end of the run.
     - step_lock_held 1 at every corner that was run (datasheet section
       6.3); logic bench phase_hit cases at ±100 ps with the chain at 200
       ps.
   * - 74
     - Nothing compared the committed model set that the logic bench runs
       on with the blocks bench's own fit, so a changed ring or pump would
       be judged on blocks that no longer exist. The reduction of the
       model rows over the ratios had no test: max in place of min over
       the margins, N = 18 left out of the bandwidths, or half the relock
       time passed every test.
     - Medium
     - The blocks bench at the locked tt conditions prints
       typical_set_diff_pct, the largest relative difference between its
       fit and model/params_typical.json, and fails above 0.1%. The
       reduction over the ratios is one function, model_fit.row_figures.
     - tests/test_model_rows.py (each of the three mutations in a copy
       failed 3, 2 and 1 tests); ``make model-params`` on commit 78945e5
       wrote a set equal to the committed one, and ``signoff sim
       signoff/pll.toml blocks --corner tt`` on commit 3912ce6 printed
       typical_set_diff_pct 0.0000 (schematic).
   * - 75
     - At ff with every wire load doubled the blocks bench stopped in the
       ring's capacitance runs, where KLU found no operating point at one
       bias point, so no jitter was printed.
     - Medium
     - A capacitance run that fails under KLU is made again under Sparse,
       which converged at all 32 analyses in a copy of the deck.
     - tests/test_ring_noise.py (fallback cases) and ``make wires
       CORNER=ff CWIRE=0.3e-15 WIRE_BENCHES=blocks`` (section 8).
   * - 76
     - At 0.735 V and 125 °C adjacent bands do not overlap (-7.16% at ff),
       and the calibration ends in the gain fault at N = 12, 14 and 16 with
       ff devices and at N = 12 with tt.
     - High
     - None kept. Paired slvt and lvt tuning devices met the rows but
       widened ff with passives at 1.2 and cost about 30% more simulation.
     - ``make crossings``, tt-hot-high and ff-hot-high (pending).
   * - 77
     - The results tables give relock as 0.488 µs, of older logic. Nothing
       said that heating after calibration can lose lock.
     - Low
     - Tables made again from the run of commit 1d36c7b (1.26 µs).
       Section 4.3 states the restart.
     - ``make logic``, relock_us of the blocks bench.

11 Review of the split loop run
===============================

The loop bench of CI now runs the two-run form of the specification at
every corner, because the whole transistor loop took 45 to 58 CPU minutes a
corner on the machine of the sign-off run of commit 1d36c7b. The changed
plan was given, with the specification alone, to a reviewer who had no part
in it. The findings are listed in the table below, each with what the bench
now does.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 78
     - The settling run reads lock_error and static_offset_ps with a
       behavioural ring and ideal divider edges. At tt it gave -1.25 ps of
       static offset where the whole transistor loop of commit deecba7 gave
       -8.22 ps, so about 7 ps that the transistors showed is not in the
       figure held to the 20 ps row, and at ss the whole loop stood at
       19.68 ps.
     - High
     - None in CI. The whole form stays as ``make loop FORM=whole`` and
       datasheet section 6.3 gives its figures beside the split form's.
       The gap is not traced. The bias's vbn still settling in the whole
       run (doc/notes/loop-tt-static-offset.md) and the ideal divider
       edges are the suspects.
     - Pending as loop_split_offset.
   * - 79
     - The checks of the ten transistor cycles looked at vctrl and the
       curve alone, so a top whose ring did not follow vctrl (its tuning
       input on the wrong node) passed them.
     - High
     - The cycles run measures the ring's frequency over one divider
       period before the PFD leaves reset (at most 2% off the band's
       curve) and the slope of each divider period's frequency against its
       mean vctrl, which must lie within 0.7 to 1.3 times the curve's gain.
     - tests/test_split_loop.py (gain, offset and span cases) and the loop
       bench at every corner (cycles_kvco_ratio, cycles_ring_offset_pct).
   * - 80
     - model_error_pct ends at the model's first zero crossing, so a
       transistor loop with a phase margin near 38 deg and the model's
       half time scores about 11% and passes the 20% row.
     - High
     - None. The window is the plan's and applies to the whole form as
       well. The phase margin row is held on the model and the trim bench.
     - Pending as review_step_window.
   * - 81
     - In the settling run the model is compared with a ring that follows
       the static curve at once, so a lag between vctrl and the transistor
       ring's frequency cannot show in model_error_pct.
     - High
     - In part. The ring's gain in the loop is read on transistors in the
       cycles run (row 79). A lag of the tuning path is not measured.
     - Pending as review_ring_lag.
   * - 82
     - The plan took an 8 ps step for the settling run that had not been
       run. At 8 ps the ff run stopped with a time step too small at
       107 ns, as 10 and 20 ps did at tt.
     - High
     - The settling run takes 6 ps, which ran 350 ns at tt and ff in plain
       runs of the deck and completed the bench at tt and ff. At tt it gave
       lock_error 1.29 ps and model_error_pct 7.86 against 0.81 ps and 7.48
       at 4 ps.
     - Loop bench at every corner in CI.
   * - 83
     - spur_dbc from the curve at the settling run's vctrl leaves out
       modulation that does not pass through vctrl, such as ripple on vbn.
     - High
     - spur_dbc is the larger of the settling run's figure and
       cycles_spur_dbc, read from the transistor clk_out edges of cycles 2
       to 10 against a cubic fit that takes off the loop's correction.
     - tests/test_measure.py (spur under a slow correction) and the loop
       bench.
   * - 84
     - The ten cycles were aimed from the curve's period, with no margin
       for the transistor ring's offset from the curve, and started with
       the pump's bias not yet up.
     - Medium
     - The ring leaves reset at 44 ns, once the pump's bias has come up
       (about 40 ns from zero), its second divider period sets the aim (the
       first, still holding the ring's start, set the ss aim 43 ps late), and
       hold and the PFD's reset fall after the alignment. The start error
       must land within 15 ps of the 50 ps aimed at.
     - Loop bench (cycles_first_error_ps).
   * - 85
     - The behavioural divider drives div into the PFD with 20 ps edges at
       every corner, not with the counter's own edge and delay.
     - Medium
     - None. It is one of the suspects of row 78.
     - Pending as loop_split_offset.
