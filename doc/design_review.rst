=============================
gayring PLL design review
=============================

1 Findings on the architecture
==============================

The plan was checked against worked cases at the worst corner before any
circuit was drawn. Each finding below gives the failing case, its severity,
the fix carried by the design, and the test or run that covers it. A run
marked "not built yet" stands on the pending list (signoff/pending) until the
part that carries it lands.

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
       every corner. Crossing runs not built yet.
   * - 2
     - A pump current from the beta-multiplier makes Icp·R track 1/(µCox·R),
       which pushes the trimmed bandwidth to 15.3 to 17.4 MHz at ss.
     - High
     - Unit current is 0.25·vdd across a resistor of the filter's type, so
       Icp·R holds and the supply cancels in the trim. Filter 6.0 kΩ, 16 pF,
       0.9 pF, and the model keeps the PFD's sampling delay.
     - Rows bandwidth_low, bandwidth_high and phase_margin (model, not built
       yet). The pump bench deck prints the pump current at each corner.
   * - 3
     - With the reference gone, DN drains vctrl by about 205 mV in 8 ns at
       tt, the ring may stop, and lor never rises.
     - High
     - The first div_mid sample with no reference toggle raises hold, the
       second raises lor. The ring must run over the pump's whole compliance.
     - Logic bench loss-of-reference case (not built yet). The ring's
       oscillation from 0 V to vdd is run on the ring deck.
   * - 4
     - At ss the first search probe samples the 125 MHz reference flop from a
       153 MHz div_mid, so lor fires and freezes the search.
     - Medium
     - The detector is armed when lock is first declared and disarmed during
       search and calibration.
     - Logic bench cold starts with the ring model at 0.5 and 2 times
       typical (not built yet).
   * - 5
     - The expected count range of a band spans the corners, so an unwanted
       ring mode within 0.54 to 1.86 times the wanted one passes.
     - Medium
     - The ring deck reports the unwanted mode, the divider deck shows an
       overdriven count below range, and a phase-order check is added if the
       modes cannot be told apart by count.
     - Ring mode deck at each corner. Logic bench wrong-mode case (not built
       yet).
   * - 6
     - A top band that reaches only 4.42 GHz for 4.5 GHz slips a cycle every
       55 reference cycles and still passes a one-in-32 lock test.
     - Medium
     - Reachability is judged from the measured Kvco after calibration, and
       lock needs 64 clean reference cycles.
     - Logic bench cases 2%, 5% and 10% beyond reach (not built yet).
   * - 7
     - A force level of 0.65·vdd leaves the tuning window at ff, and there
       was no level for the search.
     - Medium
     - Force levels of 0.40, 0.50 and 0.60 of vdd, with force_mid for the
       search, and 1024-cycle counts.
     - Pump deck at each force level. Model bandwidth rows at ff (not built
       yet).
   * - 8
     - A binary band search probes the middle band first, which runs at
       6.81 GHz at ff, above the divider's rating.
     - Medium
     - The search walks up from band 0, and the divider is rated to 5.0 GHz
       at every corner.
     - Divider deck at 5.0 GHz at every corner. Logic bench highest probe
       count (not built yet).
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

A second reading of the plan raised five cases. None could be simulated yet,
because each lies in the logic or the model, which are not built. Each case
that holds for the plan is entered below with the rule the part must keep,
and each stands on the pending list under its own key.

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
     - Logic bench relock at small phase errors and a single missing edge in
       lock (not built yet, pending as lor_armed_relock_case).
   * - 11
     - After a long loss at N = 18, leakage drifts vctrl past 0.55 V, the
       ring exceeds the divider's 5.0 GHz, the divider misses edges, and the
       loop rails when the reference returns.
     - High
     - force_mid is closed while lor is set and opened when the sequencer
       releases the pump.
     - Relock case with a long loss and vctrl drift (not built yet, pending
       as relock_drift_case).
   * - 12
     - A ratio write after lock leaves the old band, which cannot reach the
       new frequency, and the loop rails.
     - Medium
     - A ratio write, or no relock within 2 µs with the reference present,
       closes the output gate and restarts from the band search.
     - Logic bench ratio write from 16 to 12 (not built yet, pending as
       ratio_write_case).
   * - 13
     - An RMS difference over the whole 0.35 µs run passes a transistor loop
       with twice the modelled gain at 9% against the 20% row.
     - Medium
     - The RMS window ends where the model's error first crosses zero, and
       the bench fails if the times to half the step differ by over 20%.
     - Loop bench model comparison (not built yet, pending as
       model_window_case).
   * - 14
     - A loop pinned 0.5% off frequency slips every 200 cycles, looks clean
       for 64 cycles when UP is sampled 2 ns late, and is declared locked.
     - Medium
     - Lock detection counts UP or DN pulses wider than about 200 ps. Slips
       after lock is lost with the reference present force a new search.
     - Logic bench pinned loop at 0.5% and 1% off (not built yet, pending as
       slip_detect_case).
