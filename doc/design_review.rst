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
     - ``calibrate`` is to fail unless CAL_RANGE is low and every stage's
       residue offset is nulled within one step, and ``ramp`` is to load the
       codes found by the logic at the same corner.
     - Both benches are pending.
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
`signoff sim` runs of 2026-12-25 on the schematics.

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
       (design failure notes, section 23). ``stage_gains`` at tt (18:02 UTC)
       leaves 4.2, 1.7 and 4.8 mV about a straight line in stages 1 to 3.
       The short bench still carries less load than the core.
     - Pending (``review-R10``): the spread row on a stage bench that
       carries the core's load.
   * - R11
     - At ff, 125 C and 1.08 V the detector trips 0.254 ns before the
       crossing because of its built-in offset.
     - moderate
     - The input pair is balanced and the built-in offset is gone.
       ``zcd_trip_delay`` reads +0.046, +0.225 and +0.017 ns at tt, ss_cold
       and ff_hot (11:49 UTC).
     - Row ``zcd_trip_delay``. The crossing run at ff, 125 C, 1.08 V is
       pending (``crossings-runs``).
   * - R12
     - The lag row claims residues of ±0.4 V that its bench does not reach.
     - serious
     - Not fixed.
     - Pending (``review-R12``).
   * - R13
     - The coarse sources have no cascode.
     - moderate
     - Not fixed. The fine sources keep their cascode.
     - Pending (``review-R13``).
   * - R14
     - The boost devices see up to 1.23·VDDD at each turn-on.
     - serious
     - Not fixed.
     - Pending (``boost-gate-stress``).
   * - R15
     - In the whole core, stages 1 and 2 end every conversion on the forced
       DONE.
     - serious
     - A faster detector second stage, fine sources sized for the core's
       load, and then 10 fine units once the sample no longer took the
       comparators' kickback (design failure notes, sections 21 to 23). At
       tt no DONE is forced in ``calramp`` (18:45 UTC), and stage 2 keeps
       0.30 ns to spare in ``stage_gains`` (18:02 UTC). At ss_cold stages 1,
       2 and 3 are forced in 95, 107 and 125 of 130 conversions of
       ``calibrate`` (18:21 UTC), which ends with CAL_RANGE high.
     - Every whole-ADC bench prints its forced DONEs. The row per corner is
       pending (``review-R15``).
