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
specification raised one more case against the holding bench. Before the
layout work, the plan of the drawn core and the model was read again by a
reviewer who had the landed schematic, and that review ran the schematic at
the crossings and on stimuli outside the benches (findings 12 to 18). With
every row met on the extracted core, the plan of the heavy-decoupling
repair, the drawn pad cell and the 3.3 V variant was read by one more
reviewer, who also ran the extracted core on a 10 nF domain and on 0.2 ns
edges (findings 20 to 24). The same reviewer's findings on the 3.3 V
variant are rows 25 to 27, answered with the variant's schematic. The
landed macro was then run on charges delivered more slowly than the
testbenches' pulses, and the plan of its level trigger was read by one
more reviewer (rows 28 to 32). With that level path landed, both
variants were run on stress cases beyond their testbenches, and the plan
of the 3.3 V level path, the drawn 3.3 V blocks and the placed core was
read by one more reviewer (rows 33 to 39). The
table below keeps every finding, the fix taken in this design, and the test
or run that covers it. Figures are from the run named in the README's
results table, with the detector and BigFET extracted and the pad cell on
its schematic, unless a row says otherwise.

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
     - The BigFET's layout script computes each side's contacts, vias and
       straps from its own geometry, and the top level carries its figures
       at the kit's high resistance (0.0979 and 0.0912 Ohm since the
       strips carry two licon columns, finding 20).
     - Every TLP row, with the printed figures in the top level.
   * - 6
     - A missing via in a multi-via strap still passes LVS.
     - Medium
     - The planted layout fault removes the via from Mn's gate bars to B.
     - mn_gate_open, caught by lvs of the detector's configuration.
   * - 7
     - Extracted rows read as judged on schematics only.
     - Clarified
     - Both drawn blocks have their layout keys, so every row runs on the
       extracted detector and BigFET, and each block has a configuration of
       kind analog with its one row.
     - signoff/abeclamp.toml, abeclamp_detector.toml and
       abeclamp_bigfet.toml.
   * - 8
     - res_high_po's body terminal had no port, so LVS of the detector
       would fail.
     - Low
     - abeclamp_coupling has ports VDD A VSS, and every res_high_po body is
       on VSS.
     - lvs of the drawn detector.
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
   * - 12
     - With n-taps only in a ring around the BigFET, the middle of each
       54 um row and the inner rows lie more than 15 um from a tap (LU.3).
     - High
     - Each row has an n-tap ring of its own, shared with the next row, so
       an n-tap stripe runs beside every row.
     - drc of abeclamp_bigfet.toml, zero errors in both decks.
   * - 13
     - An extracted BigFET of 1000 fingers makes every bench about 100 times
       slower, so the sign-off would run for hours.
     - High
     - The BigFET is simulated from its own extraction with the parallel
       fingers merged by Magic (one device, m = 1000, with all of Magic's
       capacitance). The detector stays on signoff's extraction.
     - CI time in the README; every row on the extracted core.
   * - 14
     - A 0.2 ns rail edge stalls ngspice at the primary down diode's
       sidewall step when the falling rail pulls the pad below VSS.
     - Medium
     - Primary down diode changed to pw2nd_05v5_nvt, 400 um2.
     - fast_edge bench and its row fast_edge_release at every corner.
   * - 15
     - A missed stretch row cannot stand under a signoff key, because
       signoff reports it as a note.
     - Medium
     - A missed stretch figure is listed on signoff/pending under a key
       without a colon, with its best figure.
     - signoff/pending as printed by CI.
   * - 16
     - Above about 2 nF the rail behind 50 Ohm reaches the holding voltage
       only after 10 ns, so a sweep with the fixed windows would show a
       false release.
     - Medium
     - The sweep's windows will start a fixed time after the rail first
       reaches the holding voltage.
     - The cdomain sweep, not built yet (pending).
   * - 17
     - Under a layout fault signoff reaches only nets labelled in the top
       cell, and three benches probe node B.
     - Low
     - B and K are labelled on metal in the detector's top cell.
     - The faults check on the drawn detector (rn_tenfold and
       string_tap run with B probed).
   * - 18
     - The pad-gate stretch row was judged out of reach on junctions alone.
     - Low, stretch
     - Active secondary: a pfet_01v8 from the gate to VDD whose gate is
       node A.
     - pad_gate_overshoot, met at every corner and crossing.
   * - 19
     - On the extracted core the 1 nF holding loop settled to 5.9 % at the
       ff, 85 C, passives-high crossing, and the fast-edge release missed
       there, because node A recovered through Rn too slowly.
     - Medium
     - Rn cut from 4.9 to 3.7 kOhm. The crossing is a fifth corner of the
       sign-off configuration. The dropped-diode fault is now caught by
       17 mV (failure note 1.9).
     - holding_loop_settled and fast_edge_release at ff_hot_phi;
       runs/crossings.txt.
   * - 20
     - The contacts, vias and straps of the drawn BigFET come to 0.31 Ohm
       at high resistance, against a budget of 0.15 Ohm. Two licon
       columns a strip give about 0.19 Ohm, not 0.15 Ohm.
     - Low
     - Budget set at 0.20 Ohm for both sides. Inner strips widened to two
       licon, mcon and via1 columns: 0.098 and 0.091 Ohm at high
       resistance, 0.189 Ohm together. The BigFET grew from 6935 to
       9344 um2.
     - The BigFET script's printout, carried into the top level; rail_2a
       at the sf, 85 C crossing (runs/crossings.txt).
   * - 21
     - The only row of the drawn pad cell, the rail during a pad zap, does
       not see the pad cell, and the pad voltage is understated because
       the diodes' contact resistance is not extracted.
     - Medium
     - The pad cell's script prints the contact and via resistance of each
       primary diode, the top level carries the up diode's as a wire load
       on PAD, and pad_zap's pad voltage is held by a row of the project's
       own (pad_voltage, at most 5.5 V, the down diode's rating).
     - signoff/abeclamp_pad.toml with the locked pad-cell rows;
       pad_voltage; the planted fault pad_stripe_vias.
   * - 22
     - Single guard rings round the pad's primary diodes are their own
       second terminals and collect neither the up diode's PNP holes nor
       the down diode's electrons.
     - Medium
     - Double rings: the up diode's n-well tap ring inside a p+ ring on
       VSS, the down diode's p+ tap ring inside an n-well ring on VDD. A
       pad_zap variant with kit PNPs prints the substrate current.
     - DRC of the drawn pad cell; runs/pad_substrate.txt (make
       pad-substrate).
   * - 23
     - With 10 nF on the domain the holding loop rings at about 25 MHz:
       phase margin 18 to 21 deg, ripple 14 %, because the rail's pole
       falls onto node A's while the loop gain is about 12.
     - High
     - A proportional path (Mi, Ri, Cf) beside Mn's integration into node
       A, with Mn at 10 um, Ct 6.3 pF, Rn 3.3 kOhm and Rp 47 kOhm. The on
       ratio at 10 nF stays below its own row (failure note 1.21).
     - loop_phase_margin at 1 pF, 1 nF and 10 nF; heavy_domain_settled and
       heavy_domain_on at 10 nF; runs/cdomain_sweep.txt.
   * - 24
     - A 1 A pulse with 0.2 ns edges peaks at 4.8 to 5.1 V in its first
       nanoseconds, against 5.0 V for thin oxide.
     - Medium
     - Lower strap resistance, and the proportional path, which pulls node
       A down as soon as B rises. The power-on charge that the coupling
       costs is printed by poweron (charge_nc).
     - fast_edge_peak at 1 A, every corner; fast_edge_peak_2a printed at
       2 A.
   * - 25
     - The 3.3 V holding pulse of 10 V into 1 pF stalls near 3.15 V at ss,
       -40 C, where only the coupled drive turns the BigFET on, and climbs
       to the 5.4 to 5.8 V holding voltage only as node A recovers, so the
       30 to 90 ns ripple window opens 3 to 10 % below it.
     - High
     - The variant's tlp_hold drives 18 V. Node A was made faster than
       planned (Rn 2.6 kOhm, 22 to 32 ns over the corners) and the holding
       voltage lower (Rp 150 kOhm), and the time at which the rail comes
       within 1 % of the holding voltage is printed and held to 30 ns by a
       row of the project's own (26.2 ns at worst, ss_cold).
     - holding_climb and holding_loop_settled at every corner of
       signoff/abeclamp33.toml; runs/crossings33.txt.
   * - 26
     - The first budget of the 3.3 V coupling took a third of the
       thick-oxide BigFET's gate capacitance (Ct about 1.8 pF, Rn about
       12 kOhm), which gives a gain of about 0.55 and a node A of 76 to
       92 ns, so a 2 ns power-on edge leaves about 130 uA in the BigFET at
       100 ns at ff, 85 C with high passives.
     - Medium
     - Ct from the measured capacitances, drawn as 50 x 50 um (about 5 pF),
       and Rn 2.6 kOhm: coupling gain 0.35 to 0.40 and node A 22 to 32 ns.
       A 40 ns node A, as the plan budgeted, cost phase margin (failure
       note 2.2), and a gain of 0.45 let the 1 nF on ratio fall to 0.43
       at a -40 C crossing (note 2.7). The ff, 85 C, passives-high
       crossing is a corner of the variant's configuration.
     - poweron.coupling_gain and poweron.tau_a_ns at every corner;
       poweron_current at ff_hot_phi (31.9 uA); the rn33_tenfold fault.
   * - 27
     - The proposed 3.3 V limits held the holding floor at 3.8 V and the
       2 A stretch at 8.0 V, on the easier side of the ratios that their
       own header gives (3.82 V and 7.875 V).
     - Low
     - The locked limits were rounded toward the stricter side: holding
       floor 3.85 V, 1 A rail 7.0 V, 2 A stretch 7.8 V, glitch 5.5 V. The
       variant's BigFET straps are carried as estimated wire loads (0.108
       and 0.100 Ohm) until the array is drawn.
     - holding_voltage (4.33 V at ff_hot), rail_1a (5.70 V at ss_cold),
       rail_2a (6.33 V at ss_hot) in signoff/abeclamp33.toml.
   * - 28
     - The trigger is an edge detector, and above the holding voltage the
       off state stays stable, so a charge that raises the rail more
       slowly than about 0.1 V/ns is never clamped below 85 C: 10 nC into
       1 nF at 0.07 V/ns leaves the rail at 7.3 V at tt and 9 V at -40 C.
     - High
     - A level trigger of its own (abeclamp_level): four 1 x 1 um NPNs
       into 1 MOhm drive a low-threshold pull-down of node A, beside the
       edge trigger. A slow-charge testbench charges 1 nF and 10 nF at 1,
       10 and 100 mV/ns from 50 V behind a resistor.
     - slow_charge_peak and slow_charge_peak_10 (4.5 V) at every corner,
       trigger_level (4.1 V) at ss_cold; runs/crossings.txt; the planted
       fault level_gate_grounded.
   * - 29
     - One more junction stacked on the holding string runs at the
       string's 20 uA and needs about 4.3 to 4.4 V at -40 C before node A
       moves, so a charge at 0.08 V/ns ends near 4.6 to 4.7 V.
     - High
     - The level path runs its stack below a microampere, and its
       pull-down is a low-threshold device, because its gate voltage adds
       to the level at -40 C. The level is 4.00 V at ss_cold and 2.94 V
       at ff_hot (extracted), above the holding voltage at every corner.
     - trigger_level at ss_cold; level.level_v at every corner and
       crossing (runs/crossings.txt).
   * - 30
     - The stacked junction draws about 90 nA at 1.98 V, 85 C against a
       budget of 50 nA for the whole macro.
     - Medium
     - The separate small-area stack draws about 30 nA there, the whole
       macro 42 nA (extracted, with 2 nA of simulator minimum conductance).
     - leakage_hot at ff_hot, and the standby curve of the datasheet.
   * - 31
     - The 3.3 V variant's five-stage string widens the level's
       temperature span, so one form cannot meet a 7.0 V slow-charge rail
       and its standby aim at once.
     - High
     - Fixed by the variant's own level path (row 33): six junctions
       into 2.7 MOhm put the level at 4.69 V at ff, 85 C and 6.26 V at
       ss, -40 C (extracted), and the standby at 3.6 V, 85 C is 196 nA,
       inside 5 uA and above the 100 nA aim.
     - trigger_level and trigger_level_floor, slow_charge_peak and
       slow_charge_peak_10 in signoff/abeclamp33.toml; signoff/pending
       (abeclamp33_standby_aim).
   * - 32
     - At -40 C with low passives a 10 nF holding pulse is not caught by
       the edge trigger, and the latch, fired far above the holding
       voltage, dumps the domain below it and recharges.
     - Medium
     - The level path now fires that latch at about 4.3 V. Mc holds F a
       threshold below VDD while latched, so the fast path keeps its gain,
       and the level path's series device Ms is a pfet gated by B, so it
       opens once the latch holds. The ripple at ss_cold_plo and fs_cold
       fell from 9 to 78 % to 4.5 and 3.5 % (extracted). The on ratio
       stays near 0 there, because the latch fires about 15 ns after the
       rail's reach.
     - heavy_domain_settled and heavy_domain_on at the crossings
       (runs/crossings.txt, runs/cdomain_sweep.txt);
       runs/heavy_domain_cold_attempt1.txt to attempt4.txt;
       signoff/pending (heavy_domain_cold_crossings).
   * - 33
     - The plan rejected a junction stack for the 3.3 V level path,
       although six 1 x 1 um junctions and an nfet_g5v0d10v5 pull-down
       give about 4.3 to 4.6 V hot and 5.9 to 6.2 V cold, inside the 4.0
       to 6.6 V window.
     - Medium
     - The first form was six junctions into 0.9 MOhm with Ml at
       32 / 0.5 um and Ms as a pfet_g5v0d10v5 gated by B (4.46 and 6.09 V
       on the schematic). The standby aim and the glitch release moved it
       to 2.7 MOhm, Ml at 32 / 1 um and a reset Mr on G (failure notes
       2.9 and 2.10). The level is 4.69 V at ff, 85 C and 6.26 V at ss,
       -40 C, and a slow charge peaks at 6.59 V at worst (extracted).
     - trigger_level (6.6 V, ss_cold), trigger_level_floor (4.0 V,
       ff_hot and ff_hot_phi), slow_charge_peak and slow_charge_peak_10
       (7.0 V) at every corner; runs/crossings33.txt (6.57 V at worst);
       the planted fault level33_gate_grounded.
   * - 34
     - Over most of the detector's height metal 4 is node A and metal 5
       node F across the stacked MIM capacitors, so a VDD or VSS pin
       stripe over the whole core would put a pin on another net's metal.
     - Medium
     - Not fixed yet: the placeable core of each variant, with its pins
       over the BigFET only and the MIM footprint as an obstruction, is
       the next work.
     - None yet.
   * - 35
     - One picofarad on node A uses up the 3.3 V holding climb's margin,
       and no load allowance or return is stated for A.
     - Medium
     - The drawn detector already adds about 0.45 pF to A in its
       extraction, and the climb at ss, -40 C went from 27.3 to 30.7 ns.
       Rn at 2.0 um brings it to 28.9 ns at every corner; the sf_cold
       crossing stays at 31.6 ns (failure note 2.12). About 5 ns a
       picofarad remain, so no allowance is stated yet; the placeable core
       with an allowance for each variant is the next work.
     - holding_climb at every corner; runs/crossings33.txt;
       runs/holding_climb33_attempts.txt; signoff/pending
       (abeclamp33_holding_climb_crossing).
   * - 36
     - Once the 3.3 V detector has its layout key, the variant's faults,
       which patch its schematics, change nothing that is simulated.
     - Medium
     - rn33_tenfold, diode33_dropped and diode33_dropped_model are
       patches to layout/abeclamp33_detector.tcl with a build key, as the
       1.8 V faults are, beside the new level33_gate_grounded. They fail
       poweron_current (19 to 81 mA), holding_voltage (3.81 V),
       model_holding_voltage (3.60 V) and slow_charge_peak_10 (12.2 to
       17.6 V).
     - The [[fault]] entries of signoff/abeclamp33.toml, caught in the
       run of the README.
   * - 37
     - The 1.8 V core's two outlines add to more than its area budget
       before any strap is drawn.
     - Low
     - Not fixed yet: the placeable core and its area figure are the next
       work.
     - None yet.
   * - 38
     - The level path closes a second loop when it holds a weak source at
       its level, with no stability shown.
     - Medium
     - A row of each configuration, the phase margin of that loop by
       Tian's method at 1 nF and 10 nF at every corner. The 3.3 V loop has
       62.5 deg at worst (ss_cold, 1 nF); at ff, 85 C its gain stays under
       0 dB, so it has no crossover, and its least return difference is
       0.48 (ff_hot_phi, 1 nF). The 1.8 V loop misses: 35 to 38 deg at
       1 nF at tt, ss_cold and ff_hot, and its phase has passed -180 deg
       at ss_hot and ff_hot_phi, after three recorded attempts.
     - level_loop_phase_margin in signoff/abeclamp.toml and
       signoff/abeclamp33.toml; runs/level_loop_attempts.txt;
       signoff/pending (abeclamp:spec:level_loop_phase_margin).
   * - 39
     - Smaller points: the 3.3 V strap estimates add to 0.208 Ohm against
       0.20 Ohm; a stack 0.4 to 0.8 V below its level still passes a
       quarter to a half of its threshold current, so the 100 nA aim needs
       several MOhm; the 3.3 V BigFET's outline is larger than planned;
       the core's strap loads can sit only at its pins.
     - Low
     - The drawn BigFET has a third licon column on every inner strip,
       and its script prints 0.0817 and 0.0753 Ohm, 0.157 Ohm together,
       which the top level carries. The level path's load is 2.7 MOhm,
       and the standby 196 nA. The BigFET's outline is 187.0 x 76.2 um,
       14,249 um2. The core's strap loads are the next work.
     - rail_1a of signoff/abeclamp33_bigfet.toml (5.78 V at ss_cold);
       runs/abeclamp33_level_sizing.txt.
