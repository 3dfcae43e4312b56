.. ----------------------------------------------------------------------------
.. design_review.rst   review findings and the tests that cover them
.. ----------------------------------------------------------------------------

=============================
okapipe design review results
=============================

1 Scope
=======

The architecture was reviewed twice by reading and hand calculation, before
any circuit existed. Each finding below is a concrete failing case. The fix is
now part of the design, and a bench or row of ``signoff/okapipe.toml`` holds it.
Rows that are not built yet stand in ``signoff/pending``. Figures quoted
in sections 2 and 3 come from the CI run of 2026-12-25 at 08:27 UTC
(``.ci/run`` on a clean clone, schematics) unless a run is named beside them.

2 First review
==============

The table gives the findings of the first review.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 30 20

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - An 80 µm transmission gate into stage 2 lags stage 1 by about 23 mV at
       ss, -40 C, and the lag is shared back after the ramp stops, leaving
       9 to 21 mV after trim.
     - serious
     - Bootstrapped NMOS input switches in stages 2 and 3, resistance spread
       under 30 Ω over 0.31 to 0.77 V. The lag term is a line of the residue
       budget.
     - Row ``boot_spread`` (``boot_r``, three corners). Row ``lag_spread``
       (ss_cold) is pending at 2.34 mV (``lag``, 13:15 UTC, with the loop of
       section 4).

   * - R2
     - With stage-1 top plates at VREFN the detector sees 0.63 V of CM and
       its tail leaves saturation at ss, -40 C.
     - serious
     - Stage 2 and 3 top plates at VCMX (0.72·VDDA), stage 1 at TAP12, so
       every detector sees 0.75 to 0.80 V at 1.08 V.
     - Rows ``zcd_tail_margin``, ``zcd_trip_delay`` and ``zcd_dynamic_delay``
       (``zcd_headroom``, three corners). The delay from the detector's own
       switching point is 0.59 ns at ss_cold and stays open.
   * - R3
     - PMOS-input stage-1 comparators with references near 0.54 V see their
       ±0.1 V thresholds shrink to about ±24 mV.
     - serious
     - Stage-1 references come from a short rppd divider below VREFN, near
       the 0.20 V input CM.
     - Row ``comparator_threshold`` (``comparator_p``, three corners).
   * - R4
     - A 6-bit trim of 2 mV steps covers neither the offset range nor the
       resolution, and a search that ends at a range end still reports done.
     - serious
     - 7-bit trim of about 1.25 mV, each trial half a step low so the search
       rounds to the nearest code, and a CAL_RANGE output.
     - Rows ``trim_step_stage1``, ``trim_step_stage23``, ``trim_low_end``,
       ``trim_high_end`` (three corners, three mismatch samples each). The
       logic-bench half is pending.
   * - R5
     - The fine ramp at 0.09 V/ns overruns the half period at ss, and DONE is
       forced near +0.46 V.
     - serious
     - Fine slope near 0.12 V/ns, stop paths budgeted whole, no settle delay.
     - Row ``forced_dones`` (``stage_timing``, tt and ss_cold).
   * - R6
     - Stage 2 and 3 comparators at 0.54 V CM take 1 to 3 ns at ss, and a late
       D moves the residue after the ramp has started.
     - moderate
     - The comparators fire on the previous DONE and the ramp waits for VALID.
     - Row ``decide_time`` (``comparator_n``, three corners).
   * - R7
     - An input beyond full scale puts a stage target below its preset and
       the code folds back toward mid-scale.
     - serious
     - ``ramp_control`` holds the preset and raises DONE when the detector
       already reads past the crossing, and a forced DONE comes from the early
       phase edge.
     - Row ``overrange`` (tt and ss_cold) runs in CI and is pending with 8
       and 11 fold errors: the negative overdrives of 1.5 and 2 times full
       scale still fold (``overrange`` at tt, 17:56 UTC, and the CI run
       ending 20:47 UTC at ss_cold).
   * - R8
     - During stage 3's search, upstream offsets make stage 3 decide -1 on a
       zeroed sample and the search runs to a range end.
     - serious
     - ZERO also forces the decision to MID, inside ``decision``.
     - Row ``calibration_offset`` (``calibrate_offset``, tt): stage 3's
       search ends on code 105 with the input shorted and with +30 mV on it
       (18:04 UTC). The logic-bench half passes in ``logic``.
   * - R9
     - Simulation time was undercounted, about 12 s a clock for 960 devices.
     - moderate
     - ``calibrate`` runs at every corner and ``calramp`` at typical only. The
       first assembled ADC measures iterations and CPU time per clock.
     - The README's section on simulation cost, from the ``cost`` runs, and
       the ``calibrate`` and ``overrange`` benches print the same figures in
       every run.

3 Second review
===============

The second review read the plan against the specification. The table gives
its cases.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 30 20

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C1
     - The feedback and Cs-to-VCM switches sit at mid-rail, where a plain
       transmission gate is near 2 kΩ at ss, -40 C even at 40 µm + 40 µm. The
       fine-ramp current through Cf drops an output-dependent voltage that one
       trim code cannot remove.
     - serious
     - Each of these switches is now a single NMOS with a boosted gate, charged
       in the other phase as in ``bootstrap_switch``. They measure 58 Ω or
       less at every corner and load OUT less than the gates they replace.
     - Rows ``feedback_switch_r`` and ``vcm_switch_r`` (``switch_r``, three
       corners, at most 100 Ω, so that 5 µA drops under 0.5 mV).
   * - C2
     - ``calibration_clocks`` compares each trim code with its own final
       value, so a search that settles on a wrong code still passes.
     - serious
     - ``calibrate`` now fails unless CAL_RANGE is low, stage 1's residue
       with the input shorted is within one step (1.5 mV) where stage 2
       samples it, and no DONE is forced once the bias has settled. It reads
       -1.98, -4.26 and -4.20 mV at tt, ss_cold and ff_hot (00:24, 01:08
       and 00:27 UTC). The search takes its sign from the back-end code, so
       part of that is where the back-end's mid-scale transition lies.
       ``ramp`` loads codes from its own stage-level search.
     - Rows ``calibration_range``, ``calibration_residue`` and
       ``calibration_forced_dones``, pending where missed. The distance
       from a stage-level search inside ``calibrate`` is pending
       (``review-case-2``).
   * - C3
     - A comparator with an SR latch keeps its last decision through
       precharge, so VALID never falls and the ramp can start on a stale D.
     - serious
     - The StrongARMs have no SR latch. Both outputs are low in precharge, so
       VALID falls at every precharge and rises only when both comparators
       have decided.
     - Row ``valid_clears`` (``comparator_n``, three corners): VALID falls by
       at least 0.95 V from VDDD in the precharge that follows a decision.

4 Review of the first landing
=============================

The third review ran the first landing's benches and the whole core. The
table gives its cases and where each stands. Figures name their runs, all
`signoff sim` runs of 2026-12-25 and 2026-12-26 (UTC) on the schematics.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 30 20

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R10
     - The held error of ``stage_timing`` moves with the residue, by 28 mV
       at ss_cold, so one trim code leaves up to 14 mV.
     - serious
     - In the core, the error that grew with the residue came from the next
       stage's comparators kicking OUT before that stage's sample was
       locked. They now fire after the top plates open, stage 3 carries the
       other stages' output load, and the fine sources have 10 units
       (design failure notes, section 23). The row is held on the whole
       core, not on ``stage_timing``, whose stand-in switches and 150 fF load
       give ramps two to four times the core's and held errors of -132 to
       -146 mV at tt that the core does not show. ``stage_gains`` (trims at
       64) leaves stage 1 within 5.27 mV of its mean error at tt (00:07 UTC),
       2.57 mV at ff_hot (23:54 UTC) and 14.21 mV at ss_cold (23:52 UTC),
       where most DONEs are forced.
     - Row ``loop_error_spread`` (``stage_gains``, three corners, at most
       4 mV), pending at tt and ss_cold.
   * - R11
     - At ff, 125 C and 1.08 V the detector trips 0.254 ns before the
       crossing because of its built-in offset.
     - moderate
     - The input pair is balanced and the built-in offset is gone.
       ``zcd_trip_delay`` reads +0.046, +0.225 and +0.017 ns at tt, ss_cold
       and ff_hot (11:49 UTC), and -0.007 ns at ff, 125 C, 1.08 V
       (``doc/crossings.md``).
     - Row ``zcd_trip_delay``, now bounded on both sides: -0.05 to
       0.25 ns.
   * - R12
     - The lag row claims residues of ±0.4 V that its bench does not reach.
     - serious
     - ``lag`` now steps through seven levels, with residues of 0, ±0.18,
       ±0.2 and ±0.4 V (the last at full-scale input, D = ±1). At ss_cold
       (23:51 UTC) the spread is 0.680 mV, still set by the +0.18 V point,
       and stage 1's DONE is forced in that bench (``doc/crossings.md``).
     - Row ``lag_spread``, pending with that figure.
   * - R13
     - The coarse sources have no cascode.
     - moderate
     - Kept without a cascode, and the schematic says why: the coarse
       current sets only how far VX runs past the crossing, which the fine
       phase undoes, and a cascode's source node would keep feeding OUT after
       the stop (design failure notes, section 18). The fine sources, which
       set the held output, keep their cascode. In a scratch copy of the core
       at ss_cold (17:42 UTC) the coarse slope of stage 1 moved between 0.59
       and 0.63 V/ns over held outputs from -0.2 to +0.42 V.
     - Row ``loop_error_spread`` judges the held output over the residue.
   * - R14
     - The boost devices see up to 1.23·VDDD at each turn-on.
     - serious
     - Each boost now keeps its capacitor bottom grounded until the gate has
       joined the capacitor top, by a NAND of the phase and its delayed copy,
       with an 8 µm hold device. The largest voltage on a boost device at
       ff_hot fell from 1.56 to 1.39 V (scratch copies at 23:02 and 23:12
       UTC, ``switch_r`` at 23:17 UTC; design failure notes, section 27).
       What is left is the boot cascode's drain-source voltage, the switched
       node plus a threshold, in steady state.
     - Row ``boost_stress`` (``switch_r``, ff_hot, at most 1.32 V), pending
       with 1.39 V.
   * - R15
     - In the whole core, stages 1 and 2 end every conversion on the forced
       DONE.
     - serious
     - A faster detector second stage, fine sources sized for the core's
       load, and then 10 fine units once the sample no longer took the
       comparators' kickback (design failure notes, sections 21 to 23). No
       DONE is forced at tt or ff_hot in ``stage_gains`` (00:07 and 23:54
       UTC) or in ``calramp`` (00:42 UTC). At ss_cold 32 of 48 stage DONEs
       are forced in ``stage_gains`` (23:52 UTC). 31 more detector variants
       (section 22) and a direct coarse stop from the detector (section 28)
       did not close it.
     - Rows ``loop_forced_dones`` (``stage_gains``, three corners),
       ``calibration_forced_dones``, ``overrange_forced_dones`` and the two
       ``calramp`` rows, each at 0; pending at ss_cold, and at ff_hot for
       one DONE of stage 2 during the calibration search.
