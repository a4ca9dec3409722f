.. ==============================================================================
.. design_review.rst  Review findings on the abeclamp plan
.. ==============================================================================

=============================
abeclamp design review record
=============================

1 Scope
=======

The plan was reviewed before design work by reviewers who had only the
specification and the plan. A second reading of the plan and the
specification raised one more case against the holding bench. The table
below keeps every finding, the fix taken in this design, and the test or run
that covers it. Figures are from the schematic at the run named in the
README's results table, unless a row says otherwise.

2 Findings
==========

Each finding is listed with its failing case, its severity, the fix and its
coverage.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 1
     - The BigFET's gate-drain capacitance is overlap only, so A follows
       about 0.9 of a fast VDD edge and the clamp never fires on the glitch.
     - High
     - Ct (MIM, 5.4 pF) from A to VSS. The coupling gain was taken below
       the planned 0.60 to 0.70, to 0.39 to 0.45, because at 0.64 the
       latch missed the glitch at -40 C and a 1 nF domain rang in the
       holding loop (see the failure notes).
     - poweron.coupling_gain at every corner; glitch.clamp_peak_ma shows the
       latch firing at every corner; the rn_tenfold fault on
       poweron_current.
   * - 2
     - A late trigger lets the rail reach 4 to 8 V across thin oxide before
       anything conducts.
     - Medium
     - Ct as in 1. Budget of 5.0 V for the rail over 0 to 10 ns.
     - tlp_1a.rail_peak_v, gate_peak_v and b_peak_v at every corner,
       printed in the results table.
   * - 3
     - A large domain capacitance slows the edge below the trigger slew,
       and at 1 nF the domain's pole meets node A's.
     - High
     - Benches take cdomain. Rn was cut to 4.9 kOhm (node A about 50 ns)
       and Ct raised, so the loop settles with 1 nF.
     - holding_stays_on, holding_loop_settled and glitch_release at 1 pF and
       1 nF. The cdomain sweep for the datasheet is not built yet (pending).
   * - 4
     - Holding-loop stability was not shown, and an on ratio taken from 5 ns
       reads a slow trigger as a release.
     - Medium
     - on_ratio from 10 to 95 ns; ripple_pct over 30 to 90 ns.
     - holding_loop_settled and holding_stays_on at both cdomain values.
   * - 5
     - Contact and strap resistance is invisible to a capacitance-only
       extraction and skews the 2 A rail by about 0.4 V.
     - Medium
     - The top level carries two estimated wire loads of 0.075 Ohm. The
       layout script that computes them from geometry is not built yet.
     - Every TLP row; the layout items on the pending list.
   * - 6
     - A missing via in a multi-via strap still passes LVS.
     - Medium
     - The planted layout fault removes Mn's gate contact instead.
     - Not built yet (pending, with the layout).
   * - 7
     - Extracted rows read as judged on schematics only.
     - Clarified
     - Once drawn, both blocks get their layout keys, so every row runs on
       the extracted blocks.
     - Not built yet (pending, with the layout).
   * - 8
     - res_high_po's body terminal had no port, so LVS of the detector
       would fail.
     - Low
     - abeclamp_coupling has ports VDD A VSS, and every res_high_po body is
       on VSS.
     - The circuits as written; LVS once drawn (pending).
   * - 9
     - The pad gate cannot be held 0.7 V above the rail with a small
       secondary resistor, and not at -40 C at all.
     - Low, stretch
     - Secondary resistor of tens of kOhm and a perimeter-rich secondary
       diode.
     - pad_gate_overshoot (stretch) at every corner.
   * - 10
     - At L = 0.18 um the BigFET would leak more than the kit's RC clamp.
     - Sizing
     - L = 0.25 um and 5000 um.
     - leakage_typical and leakage_hot.
   * - 11
     - With 1 nF on the rail, a 10 V holding pulse through 50 Ohm leaves
       the rail below the holding voltage at 10 ns, so the on ratio is near
       0 for any clamp.
     - High
     - Confirmed: with 10 V into 1 nF the on ratio was 0.0015 at ss_cold
       (schematic, a copy of the signoff deck run with ngspice). The
       holding pulse is now 10 V at 1 pF and 40 V at 1 nF, which passes
       the holding voltage within 5 ns, and the on ratio is 0.935 there.
       The row's window and limit are unchanged.
     - holding_stays_on and holding_loop_settled at cdomain = 1 nF.
