.. ----------------------------------------------------------------------------
.. design_review.rst    Design-review findings and their coverage
.. ----------------------------------------------------------------------------

Design review
=============

The plan of the slice was reviewed against the specification before any
design work, and each finding below was fixed in the plan. The table gives the
failing case, its severity, the fix and the test or run that covers it. Rows of
the calibration logic stay pending until the controller exists, and are listed
in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - At both slow corners one gate and driver in the clock path plus a NAND
       SR latch crossing both NANDs gave 0.82 ns before extraction.
     - serious
     - One NAND clock gate and one NOR window driver, an SR latch whose
       falling output follows its input inverter directly, the figure timed
       on the later of q and qb.
     - decide bench at every corner (decision_time), delay-table budget in
       the clock and SR latch design notes
   * - R2
     - The core took ckp, win and cks from outside, so a core bench would set
       the window itself.
     - serious
     - The window generator is inside slicer_core, whose only clock input is
       ckg.
     - slicer_core port list; the core bench and row come with the drawn core
       (pending)
   * - R3
     - A DAC stopped by a window switch loses most of its unit charge, giving a
       6.8 mV step at the 15 to 16 transition and a 15 mV range.
     - serious
     - Every group conducts at all times and is steered to vdd outside the
       window.
     - trim bench at every corner (trim_range_down, trim_range_up,
       trim_step_min, trim_step_max)
   * - R4
     - The CPU table contradicted itself and left out the faults.
     - serious
     - Every entry is one measured cost per cycle times the bench's cycle
       count.
     - CPU table in the README and the recorded CI wall time
   * - R5
     - A constant input at code 31 reads correct with the DAC mirror at zero,
       and an output-clamped SR latch shows its old decision at release.
     - serious
     - The wake bench drives a PRBS7 at 5 mV either side of the code-31
       threshold, and pd resets the SR latch.
     - wake bench (wake_time, pd_outputs_low)
   * - R6
     - The calibration logic did not see power-down or the wake interval.
     - serious
     - pd reaches slicer_cal, which gates its clock, abandons a trial and
       waits 64 cycles.
     - logic bench (logic_bench), pending until the controller exists
   * - R7
     - A 0.1 uA start-up branch cannot restart the multiplier within the wake
       limit at ss_cold.
     - serious
     - The start-up branch is off in power-down and injects at least 2 uA per
       0.1 pF at release.
     - wake bench at ss_cold (wake_time), startup deck (bias_startup), fault
       bias_startup_open
   * - R8
     - gm/ID of 13 S/A and a 0.25 V drop give an integration gain under 4.
     - minor
     - A = (gm/ID) x dVcm x ID / (ID + 15.5 Iu) of 4 or more, dVcm 0.38 to
       0.65 V.
     - mismatch bench (offset_sigma)
   * - R9
     - A DAC current flat in temperature and inversely proportional to R cannot
       both hold.
     - minor
     - Iu = Vflat/R with Vflat flat in temperature, weights fitted with the
       moderate-inversion term.
     - trim rows at every corner, tracking study in the bias notes
   * - R10
     - A code change on the rising edge lands in that cycle's regeneration.
     - minor
     - The code changes on the falling edge and two votes after a change are
       discarded.
     - logic bench, pending until the controller exists
   * - R11
     - The search never tries code 0, and code 31 can wrap.
     - minor
     - One extra trial at code 0 and a result that saturates at 31.
     - logic bench cases at +34.6 and -34.6 mV, pending until the controller
       exists
   * - R12
     - The final choice by vote count needs noise.
     - minor
     - The choice is exercised in the model-based logic bench.
     - logic bench, pending until the controller exists
