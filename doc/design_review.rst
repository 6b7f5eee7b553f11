.. ----------------------------------------------------------------------------
.. design_review.rst    Design-review findings and their coverage
.. ----------------------------------------------------------------------------

Design review
=============

The plan of the slice was reviewed against the specification before any
design work, and each finding below was fixed in the plan. The table gives the
failing case, its severity, the fix and the test or run that covers it. Rows of
the calibration logic are covered by the calibration testbench around a slice
model (``tests/logic/slicer_cal_tb.sv``, the logic_bench row) and the Icarus
reset test (logic_reset).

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
     - slicer_core port list; core bench on the drawn core (core_resolve in
       signoff/core.toml)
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
     - logic bench cases abort during the wait, each search trial, the code-0
       trial and the final trial (gated clock stopped one cycle after the abort
       edge, code restored), and start at release (logic_bench)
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
     - logic bench cases edge and discard, on a slice model with the latency
       of the real path (logic_bench); with the window on the low phase the
       half-rate controller changes the code on the rising edge, and the
       cases follow it (section The half-rate controller)
   * - R11
     - The search never tries code 0, and code 31 can wrap.
     - minor
     - One extra trial at code 0 and a result that saturates at 31.
     - logic bench offset cases at +34.6, -34.6, +40, -40 and +33.1 mV,
       ending at codes 0, 31, 0, 31 and 1 (logic_bench)
   * - R12
     - The final choice by vote count needs noise.
     - minor
     - The choice is exercised in the model-based logic bench.
     - logic bench cases tie and samples, with 0.6 and 0.65 mV rms of seeded
       noise (logic_bench); fault cal_final_inverted

Second round
============

After the first cut the plan was read again against the built slice and the
changed plan (the half-step unit on trimh, the calibration handshake and the
extracted core in the slice benches). The findings are numbered on from the
first round. The second round reused the number R12 for the controller's
retrim after wake-up, which is entered here as R12b.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R12b
     - A lane trimmed to code 22 wakes with 5 mV data, the controller's wait
       ends at 128 ns, the code goes to 16 and the votes count data.
     - serious
     - Calibration runs only on a start request, busy shows it, the stored
       code survives power-down, and pd during a calibration restores the
       code held before it.
     - logic bench cases keep (release without start keeps the code), held
       and abort (logic_bench); whole-circuit run ``make calsim`` at tt
   * - R13
     - With 0.6 mV of noise both vote counts around zero are unanimous in
       about 45% of calibrations, and a fixed tie rule keeps 1.8 mV.
     - serious
     - One unit on trimh with a twin, and a final trial at t(k) + u with 256
       votes.
     - trim bench (threshold_15h_mv, threshold_16h_mv at every corner); logic
       bench case tie, thresholds of -1.0 and +1.8 mV keep the smaller
   * - R14
     - With the core extracted only in its own row, a slice of 0.70 ns on the
       schematic could take 0.90 ns drawn and still pass.
     - serious
     - slicer.toml lists slicer_core with its layout, and every whole-slice
       bench simulates the core extracted in the same run.
     - slicer.toml lists slicer_core with its layout, so every whole-slice
       bench but noise simulates the extraction of the same run; the core is
       also signed off on its own (core.toml). On the extraction the slice
       misses decision_time at the slow corners and active_power, both in
       signoff/pending with three recorded attempts (signal-path failure
       notes, section 18)
   * - R15
     - With pd low through the supply ramp, a bias stuck at leakage settles
       to its own final value near 10 us and meets 11 us.
     - serious
     - The startup deck finds its running operating point itself, times
       settling to 5% of it, keeps the floor of half the design currents and
       prints a failure figure when neither is reached.
     - startup deck (bias_startup), fault bias_startup_open
   * - R16
     - A lone trimh unit loses more charge to its window switch than it
       delivers, and its capacitance adds about 0.5 mV of offset with trimh
       low.
     - serious
     - A twin node with the same switches on the other integration node, both
       side switches closed only while trimh is high.
     - trim bench (threshold_15h_mv, threshold_16h_mv, half_15_mv,
       half_16_mv at every corner)
   * - R17
     - The final trial's boundary is t(k) + u, so the calibrated residual is
       the larger of u and s - u, 1.82 mV for a 2.94 mV step.
     - serious
     - Every step at tt 2.6 mV or less on every seed, through DAC units of
       about 1.5% current mismatch, cascoded groups and a matched 16-unit
       group.
     - mismatch bench (residual_mv, the steps beside the best code); logic
       bench case samples, the stored code within max(u, s - u) of zero on the
       per-code thresholds of the 30 mismatch samples at tt, with the residual
       against 1.5 mV (residual_worst_mv, residual_over)
   * - R18
     - At power-up with pd high a synchronous reset never acts, and a pd edge
       during a calibration is never seen by the gated logic.
     - serious
     - Asynchronous reset, pd synchronised on the free-running clock, abort on
       the first edge that sees it.
     - Icarus reset test with pd high and no clock, the clock resting low and
       resting high (logic_reset); logic bench cases reset, abort and held
   * - R19
     - With slicer_core drawn as one cell, the noise bench can no longer hold
       the integration nodes, and the model's DAC runs would be schematic.
     - minor
     - The noise bench includes the schematic blocks and labels its figure a
       schematic estimate, and the model takes its runs from the extracted
       core.
     - noise bench label; the trim bench's block runs on the extracted core
       (model_threshold)
   * - R20
     - 0.472 mW on the schematic leaves about 17 fF of full-swing wiring at
       500 MHz for extraction.
     - minor
     - The schematic comes down before the core is drawn, through a lighter
       window block, minimum DAC switches behind the cascodes and a smaller
       clock gate.
     - decide bench (active_power) on the extracted core, power split of the
       schematic in the power note; the extraction adds about 130 uW and the
       row stays open in signoff/pending (signal-path failure notes,
       section 18)
   * - minor
     - A start request while pd is high would be lost, so a link that waits for
       busy would go on with the reset code.
     - minor
     - The request is held with busy high and acted on at release, also across
       a second power-down during the wait.
     - logic bench case held (logic_bench)

Checks of the first cut
=======================

Three checks were run on the first cut by decks outside the project and are
covered inside it as follows.

.. list-table::
   :header-rows: 1
   :widths: 30 30 40

   * - Finding
     - Fix
     - Covered by
   * - The common-mode drop at the rising latch clock was 0.19 V and the gain
       2.2 to 2.6, because the latch clock rose 25 ps before the window ended
       and the DAC group nodes loaded the integration nodes.
     - Cascoded DAC groups with minimum switches, a 1 um2 MIM, and a latch
       clock lined up with the end of the window.
     - noise bench (gain, drop_v, cks_lead_ps at every corner)
   * - The 15 to 16 step was 1.21 mV at ss_cold against a mean step of
       2.58 mV, because the 16-unit group delivered a smaller share of its
       charge before the decision.
     - Cascodes sized with the group current at L=0.5 and wider switches in
       the two large groups, so each group delivers the same share of its
       charge; the 15 to 16 step is within 8% of the mean step at every
       corner on the schematic.
     - trim bench (step_mid_mv against step_mean_mv at every corner)
   * - The mean step ran from 2.24 to 2.71 mV over the corners, 19% apart,
       against a static prediction of 1.7%.
     - Not fixed. The cascoded groups follow one another, but the mean step
       still spreads 30% over the corners, with the window length and the
       temperature, because the DAC starts one gate after the tail. Three
       attempts are in the signal-path failure notes, section 14.
     - trim bench (step_mean_mv at every corner), DAC note section 3

Third round
===========

The slice on the first drawn core was measured at ss_hot and tt by decks
outside the project, and the plan's answer was read by one reviewer who had no
part in it. Most fixes change the DAC's clocking, the window and the floorplan
together. Three attempts at them were simulated and drawn. The first did not
meet the trim range, the systematic offset or the power on its extraction, the
second met the decision time but not the trim steps at a lower power, and the
third met the decision time and tracked the trim step within 5% over the
corners, but drew more power than the present core and lost its threshold
searches to code changes on the extraction, so none is in the project
(signal-path failure notes, sections 20 to 22). Until a redrawn core lands,
the rows below that depend on it say so.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R21
     - At ss_hot the window opened 217 ps after the clock edge and lasted
       300 ps, and q crossed at 0.892 ns, because each integration node moved
       33 to 46 fF and the window NOR drove the tail switch and twelve DAC
       gates.
     - serious
     - Every step budgeted on the extraction, 24 fF a node, the DAC's group
       nodes below shared cascodes, the floorplan of the Slicer architecture,
       section 8.
     - decide at every corner (decision_time, in signoff/pending); the core
       bench prints window_start_ns, window_ns and latch_ns at every corner;
       the redrawn core is not built yet
   * - R22
     - 448 uW on the schematic and about 150 uW of wiring and slow chain
       edges gave 0.599 mW at tt.
     - serious
     - The schematic comes down to about 340 uW before the redraw, every line
       of the split counted with its wiring.
     - decide (active_power, in signoff/pending); the power bench prints the
       split of the schematic and of the extracted slice; the lower schematic
       is not built yet
   * - R23
     - The DAC window trailed the tail's by a gate, and the mean step spread
       27% over the corners on the extraction.
     - serious
     - The DAC's window starts on win and its length lies within 2% of the
       tail window's at all five corners.
     - trim bench (step spread, slicer_step_spread in signoff/pending); the
       core bench prints dac_window_ns and dac_window_ratio at every corner;
       the reclocked DAC is not built yet
   * - R24
     - Summing nodes behind the window switches would move about 41 fF with
       the integration nodes at ss_hot.
     - serious
     - One shared cascode per side, whose drain alone is switched.
     - mismatch bench (offset_sigma); not built yet
   * - R25
     - The drain with more current entered the window lower by its vdd path's
       drop, 115 mV on group 4 at ss_hot.
     - minor
     - An equaliser between the two drains while the vdd paths conduct.
     - trim bench (step spread); not built yet
   * - R26
     - The drawn core's thresholds at codes 15 and 16 were +2.21 and
       +4.39 mV at tt, a systematic offset of about 3.3 mV, with intn 4.4%
       heavier than intp.
     - serious
     - A 0.5 mV budget at every corner, intn within 0.4% of intp.
     - the trim bench prints untrimmed_mv at every corner;
       slicer_offset_systematic in signoff/pending
   * - R27
     - The wake bench read 50 to 88 ns on the drawn core, and after a 2 us
       sleep at code 31 the slice still erred 84 ns after release at ss_hot.
     - serious
     - The bias settles within 50 ns of release, and wake is held to 60 ns at
       every corner.
     - wake at every corner (wake_time, met against 100 ns); the startup
       bench prints release_ns; three release boosts missed 50 ns (bias
       failures note, entry 18), slicer_wake_release in signoff/pending
   * - R28
     - The clock gate's enable missed setup by 0.29 to 0.37 ns at the slow
       library, and a divided clock put the controller's clock 1.7 ns late.
     - serious
     - One balanced full-rate tree with a copied enable register and two-cycle
       constraints on the datapath.
     - flow bench (flow_setup_slow) and logic bench, in the section The
       half-rate controller
   * - minor
     - The tail node falls to vss between windows and its 23 fF of wiring took
       about 0.15 V of the drop.
     - minor
     - The tail array beside its switch, tl at 5 fF of wiring.
     - layout note's extraction table; not built yet
   * - minor
     - The decide bench chose between codes 15 and 16 only, while the nominal
       drawn core's best code was 14 at tt.
     - minor
     - The bench searches outwards from 15 and 16 while zero lies beyond the
       searched codes.
     - decide bench (code printed at every corner)

Fourth round
============

The plan moved the window to the clock's low phase, with no delay chain, a
tail of about a sixth of the present current in weak inversion and a DAC that
divides its summed current, and one reviewer who had no part in the change
read it by arithmetic. Three attempts at it were simulated on the schematic and
drawn, clean in DRC and LVS, but not signed off, so none is in the project
(signal-path failure notes, sections 23 to 25). The figures named below come
from those attempts, the second's and third's from their extractions.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R29
     - With Itail of 12.5 uA the gain on 24 fF came to 4.7 at tt and about
       4.2 at the slow corners, and units near 1 uA through a 1:4 divider gave
       a 4 mV step.
     - serious
     - Itail of about 18 uA for a gain of 6 at the slow corners, Iu' of about
       0.19 uA, a drop of 0.3 to 0.7 V, long biased cascodes.
     - core bench (gain and drop at every corner), trim bench, decide; the
       first attempt read a gain of 6.27 to 9.72 and a drop of 0.34 to 0.80 V
       on the schematic, the second 4.04 to 8.47 and 0.28 to 0.85 V on its
       extraction, the third 6.28 to 9.11 and 0.41 to 0.90 V on its
       extraction; not built in the project
   * - R30
     - A precharge started by the latch's outputs parting never starts from
       discharged nodes, so the slice locks up.
     - serious
     - The precharge starts a fixed delay after cks and ends on the falling
       clock edge.
     - decide and wake from the benches' preroll, and the core bench's case
       from both nodes at vss (first correct decision at the third cycle in
       the first attempt, at the second to fourth in the second, at the
       second to fifth in the third); not built in the project
   * - R31
     - With cks held high through power-down the StrongArm hands its last
       decision to the SR latch at release, and the pdcurrent deck's
       operating point sits at the latch's trip point.
     - serious
     - While pd is high cks is held low, the precharge on and the tail switch
       off.
     - wake (pd_outputs_low), pdcurrent at ff_hot (1.24 uA in the first
       attempt, 1.18 uA on the second's extraction, 1.22 uA on the third's);
       the check of q after release at a code opposite to the last decision
       is not built
   * - R32
     - A timed start-up kick at release does not start the multiplier on the
       supply ramp with pd low.
     - serious
     - The landed state-sensed start-up is kept.
     - startup bench on the supply ramp (bias_startup), the start-up fault,
       wake at every corner; unchanged in the project
   * - R33
     - The plan's 2.8 mV largest step gave a calibrated residual of 1.7 mV,
       with a unit mismatch of 1.25% assumed against 1.82% measured and no
       seed-to-seed spread of Iu/Itail.
     - serious
     - A 2.1 mV design step with 7% corner spread, units sized for 1.1%, the
       trimh unit at 0.52 of a step.
     - mismatch (the first attempt read the step beside the best code at
       2.03 to 2.51 mV and a worst trimmed residual of 1.167 mV over 30
       samples on the schematic, the second 1.94 to 2.67 mV and 1.167 mV on
       its extraction, the third 1.79 to 2.21 mV and 1.031 mV on its
       extraction), the unitmatch deck and the logic bench; not built in the
       project

Fifth round
===========

Three low-phase attempts missed only at ff_hot, where the PTAT tail's drop
left the DAC's units without headroom, and the plan set the tail at the gain
floor of its lowest corner and budgeted the DAC's headroom and the latch's
input level at the end of the window. One reviewer who had no part in the
change read it by arithmetic. The first attempt at the changed plan was drawn
clean in DRC and LVS and simulated on its extraction but not signed off, so
it is not in the project (signal-path failure notes, section 26). The
figures named below come from that attempt.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R34
     - A tail blended with the DAC reference's current raised the drop at
       ff_cold to about 0.87 V, where the latch's inputs keep 0.03 to 0.05 V
       above their threshold after the evaluation's kick, and lowered the
       ff_hot end-code drop by only 7 mV.
     - serious
     - No blend, the PTAT tail at the floor of its lowest corner, and the
       latch inputs at cks at least 0.10 V above their threshold at every
       corner and end code.
     - core bench (latch floor and margin at codes 0, 16 and 31); the first
       attempt read a latch margin of 130 mV at ff_hot on its extraction,
       and its decide bench 0 errors at every corner; not built in the
       project
   * - R35
     - A tail that copies the DAC reference took the cold trim range under
       30 mV.
     - serious
     - No blend, the DAC reference of the third attempt's form scaled with
       the tail.
     - trim at five corners and mismatch; the first attempt's trim search
       read 32.47 mV at ss_cold and 30.00 mV at ss_hot, and 28.43 mV at
       ff_hot, on its extraction; not built in the project
   * - R36
     - The heavy summing node cannot sit within 0.1 V of the light one, and
       widening the cascodes far enough would load each integration node
       with about 10 fF and vcas with about 1 pF.
     - serious
     - Unit and narrow-cascode margins budgeted at 0.1 V for each side on its
       own at cks, vcas driven hard enough to return within 10 mV in 30 ns.
     - core bench (margins at codes 0, 16 and 31, vcas excursion after
       release); the first attempt read unit margins of 155 mV or more and
       narrow-cascode margins of 136 mV or more at tt, ss_hot and ff_hot on
       its extraction, and vcas back within 10 mV 62 to 74 ns after a
       release, against 30 ns; not built in the project
   * - R37
     - A kick of ndac that ends on ndac's level fires again behind pgate's
       overshoot.
     - serious
     - A one-shot kick, armed by pd and latched off at its first trip.
     - wake at five corners; the first attempt woke in 48.7 to 86.7 ns on
       its extraction; not built in the project
   * - R38
     - A pd pulse of 1 or 2 ns could not arm the start-up or the ndac kick,
       because the kick's arm was the NOR of its latch and a trip that lags
       by nanoseconds, and a start-up sensed through about 1 Mohm would read
       the running state at release.
     - serious
     - pd sets both arms directly, their trips reset them only while pd is
       low, pd returns each sense node to its zero-current level through a
       switch of its own, and the pull-down of pgate stops at a set level.
     - startup bench: pd pulses of 0.5, 1, 2, 5 and 20 ns at five corners
       with each arm's state, a restart slower than 0.4 us failing
       bias_startup; the planted fault bias_pd_arm_open; the wake bench's
       one-period pulse
   * - R39
     - The wake bench slept 42 ns, so no run measured the wake after a long
       power-down, when vgs and vcas have fallen and the ndac diode takes the
       whole feed.
     - serious
     - A second release from an operating point taken with pd high, a
       one-shot kick of vgs, a vcas boost during the start-up; the 42 ns
       sleep stays for pd_out_v.
     - wake at five corners (wake_settled_ns and wake_pulse_ns under
       wake_time); the core bench's vcas from the settled power-down
   * - R40
     - The benches' cycle counts were below what their own rules need, and
       about 6,400 cycles would cost 225 to 255 CPU minutes.
     - serious
     - Each count built from its bench's minimum, searches from predictions,
       CI bounded at 45 minutes on 8 cores and 200 CPU minutes.
     - each bench's printed cycles and the clean-clone CI's printed wall
       time and CPU
   * - R41
     - A longer input pair alone cannot reach the offset margin: in moderate
       inversion a longer channel at the same width costs gm/ID, the gain
       floor and the largest step, and the 5.3 mV from outside the pair
       leaves little room.
     - serious
     - Split the offset by source on the extraction, cut the largest sources
       with W and L scaled together, hold 6.5 mV on the sign-off's 30
       samples and 8 mV on a second draw.
     - the offset split bench (`make offset-split`) and the mismatch bench
       on two draws, with the gain and the steps at five corners
   * - R42
     - The sign-off corners pair fast transistors with 1.89 V only. At fast
       transistors, 1.71 V and 100 C the integration nodes stand 0.14 V
       lower, the StrongArm's inputs draw them down 0.13 V more as its tail
       turns on, the latch does not resolve 5 mV within its pulse, and the
       SR latch keeps the previous decision: 57 of 127 wrong. At ff_hot the
       same shortfall keeps the previous decision over a band of up to 3 mV
       on mismatch samples.
     - serious
     - The integration capacitors' bottom plates on cks, whose rising edge
       lifts both nodes by about the latch's kick; the decide bench at every
       crossing of 1.71 and 1.89 V with -40 and 100 C at tt, ss_hot and
       ff_hot, and on 8 samples at ff_hot with a staircase that reads the
       band; the model's reading level chosen again.
     - function_crossings, decision_time_crossings, function_mismatch_fast
       and latch_band (decide bench); the core bench's latch margin at five
       corners

The landed core
===============

The second attempt at the changed plan landed as the drawn core (signal-path
failure notes, section 27). The list gives, for each finding of the fourth
and fifth rounds, the run or test of the landing that covers it and its
figure. The runs are the sign-off run of the README, on commit 614f443
(`signoff run signoff/core.toml` from 02:34 UTC and
`signoff run signoff/slicer.toml` from 02:45 UTC on 2026-12-21); no review
was made of them.

.. list-table::
   :header-rows: 1
   :widths: 8 92

   * - Finding
     - Covered by, with the figure of the sign-off run
   * - R29
     - core bench at five corners: gain 4.65 (ss_cold) to 7.71 (ff_hot) and
       drop 0.36 to 0.86 V; trim bench: steps 1.31 to 2.89 mV; decide:
       0.356 to 0.574 ns. The gain at ss_cold and ss_hot is under the 5.5
       of the plan (slicer_gain_floor in signoff/pending).
   * - R30
     - decide and wake from the benches' preroll at five corners (0 errors),
       and the core bench's case from both nodes at vss (first correct
       decision at the first cycle at every corner).
   * - R31
     - wake (pd_outputs_low, 4.0 mV at worst) and pdcurrent at ff_hot
       (1.46 uA). The check of q after release at a code opposite to the
       last decision is not built.
   * - R32
     - startup on the supply ramp (bias_startup, 9982 ns at ss_cold) and the
       start-up fault, caught. A pd pulse of one cycle at ss_cold leaves the
       multiplier near zero current, since the start-up fires only when pgate
       sits 0.9 V above ngate (slicer_pd_short_pulse in signoff/pending).
   * - R33
     - mismatch at tt over 30 samples: the step beside the best code 1.98 to
       2.50 mV and a worst trimmed residual of 1.134 mV; the unitmatch deck
       was not run again on this core. The logic bench's calibrated residual
       on this core's samples is in the section The half-rate controller.
   * - R34
     - core bench: latch inputs at cks 104 mV or more above their threshold
       at codes 0, 16 and 31 at every corner (104 mV at ff_hot, code 31);
       decide at ff_cold, 0 errors.
   * - R35
     - trim at five corners: range 32.05 mV at ff_hot and 34.14 mV or more
       at the other corners.
   * - R36
     - core bench: unit margins 102.9 mV or more at every corner; the narrow
       cascodes' margin reads 74.4 mV at ff_hot, under the 0.1 V budget
       (slicer_dac_headroom in signoff/pending); vcas back within 10 mV
       55.7 to 68.7 ns after release at four corners against 30 ns
       (slicer_vcas_release).
   * - R37
     - wake at five corners, 48.7 to 80.7 ns.

The half-rate controller
========================

The controller of the third round's finding R28 was built as the plan now
gives it (calibration controller note, sections 1 to 5). The list gives the
run or test that covers each part of the finding and its figure. The runs
are the flow bench and the logic bench of the slice's sign-off run from
07:45 UTC on 2026-12-21 (commit 85397e1) and `make gate-sim`; no review was
made of them.

.. list-table::
   :header-rows: 1
   :widths: 24 76

   * - Part of R28
     - Covered by, with its figure
   * - one balanced full-rate tree, a copied enable, two-cycle constraints
     - flow bench of CI's clean-clone run of commit de1855f: setup slack
       0.128 ns at ss_100C_1v60 and 0.839 ns at ff_n40C_1v95, hold 0.286 and
       0.122 ns, no routing violation; the SDC names each
       register that the step copies load and fails where a name matches
       none
   * - the clock gate's enable clocked from the gate's own clock net
     - flow bench: the enable's register sits on the root net, where no
       tree is built, and its path to the gate is no longer the worst
   * - no path reads a synchroniser's first stage
     - the RTL: only awake_sync reads awake_meta
   * - the code launched on the rising edge, two votes discarded
     - logic bench: edge (no change of trim or trimh off a rising edge),
       discard (four inverted decisions after each change move none of 12
       calibrations), first error (an inverted first window moves none),
       phase (a start with the enable low and high, 67 and 68 cycles to the
       first change, the reference codes)
   * - pd's abort at a step edge
     - logic bench: aborts at the last step of the first trial and of the
       final trial restore the code before start
   * - busy after the stored code
     - logic bench: busy still high one edge after an abort and low the
       next, and every calibration read at busy low
   * - the behaviour kept through synthesis
     - `make gate-sim`: 0 failures and 0 unknown output bits on the
       synthesised netlist, which also runs in CI through pytest

For R33 the logic bench now runs on the low-phase core's mismatch samples,
from the sign-off run of 2026-12-21 from 02:45 UTC: a worst calibrated
residual of 1.134 mV (sample 16) and no sample over 1.5 mV.

The start-up armed by pd and the benches' counts
================================================

The sixth round's findings R38 to R40 were built as the plan gives them
(bias design note, section 6; power-down benches note, section 2; trim bench
note). The list gives the run or test that covers each and its figure. The
runs are the clean-clone CI run of commit 4a3ecd3 from 20:01 UTC on
2026-12-21 (`signoff run signoff/core.toml` and
`signoff run signoff/slicer.toml`, both SIGNOFF PASS); no review was made of
them.

.. list-table::
   :header-rows: 1
   :widths: 8 92

   * - Finding
     - Covered by, with its figure
   * - R38
     - startup bench at five corners: both arms set by every pulse of 0.5, 1,
       2, 5 and 20 ns, restarts to 2% in 32.6 to 154.6 ns (ss_cold slowest,
       20 ns pulse), bias_startup 8097 to 8503 ns; the planted fault
       bias_pd_arm_open (the arm's pd input tied to vss) caught by
       bias_startup at two corners; wake at five corners after a one-period
       pulse ending 0.85 ns after a rising edge, 36.3 to 50.3 ns.
   * - R39
     - wake at five corners from an operating point taken with pd high,
       28.7 to 56.7 ns (ss_hot slowest), under wake_time with the pulse's
       figure; core bench: vcas from the settled power-down back within
       10 mV in 40.7 ns at tt and not within the run's 41.4 ns at the other
       corners (slicer_vcas_release in signoff/pending).
   * - R40
     - the benches' printed cycles: decide 148 to 158, trim 211 to 391,
       mismatch 27 to 65 a sample, wake 394 to 415, core 117 to 135; CI
       3405 s and 359.1 minutes of user CPU on 8 cores, over the 45 minutes
       and 200 minutes of the plan. The clean-clone CI run of commit aff7b94
       from 23:38 UTC, with the same counts within a few cycles, took 787 s
       and 77.8 minutes on a faster machine, within both bounds, and
       slicer_ci_time left signoff/pending (README, section 6).

The margins
===========

R41 was taken as the plan gives it (sampler design note, section 3;
signal-path failure notes, section 28). The runs are the clean-clone CI run
of commit aff7b94 from 23:38 UTC on 2026-12-21 (`signoff run
signoff/slicer.toml`, SIGNOFF PASS) and the runs that the notes name; no
review was made of them.

.. list-table::
   :header-rows: 1
   :widths: 8 92

   * - Finding
     - Covered by, with its figure
   * - R41
     - the offset split bench on the extraction at tt (`make offset-split`):
       6.46 mV in all, the input pair 6.10 mV and the StrongArm's inputs
       1.91 mV; the mismatch bench on the sign-off's 30 samples, 6.08 mV,
       and on a second draw (`--seed 2`), 6.30 mV, against the margins of
       6.5 and 8 mV; two cuts with W and L scaled together read 5.11 and
       5.18 mV but moved the error model over 0.5 mV at one corner each, and
       did not land (branch offset-a1).

The lowest node level
=====================

R42 was taken as the table gives it (signal-path failure notes, section 29).
The run is the clean-clone CI run of commit 5c3114f from 11:58 UTC on
2026-12-22 (`signoff run signoff/core.toml` and `signoff run
signoff/slicer.toml`, SIGNOFF PASS); no review was made of it.

.. list-table::
   :header-rows: 1
   :widths: 8 92

   * - Finding
     - Covered by, with the figure of the sign-off run
   * - R42
     - decide at the 12 crossings: 0 errors at each, 0.582 ns at slow
       transistors, 1.71 V and -40 C and 0.458 ns at fast transistors,
       1.71 V and 100 C; decide on 8 samples at ff_hot: 0 errors on each,
       bands of 0 to 0.5 mV (latch_band); core bench: the latch resolved
       0.226 ns (ff_hot) to 0.424 ns (ss_hot) before cks falls, and the
       latch inputs 368.4 mV or more above their threshold after the kick.
