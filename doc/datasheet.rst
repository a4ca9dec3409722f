.. ==============================================================================
.. datasheet.rst  Datasheet of the abeclamp rail clamp macro
.. ==============================================================================

=================================================================
abeclamp, power-rail ESD clamp for 1.8 V and 3.3 V on SKY130
=================================================================

1 Description
=============

abeclamp is a power-rail ESD clamp macro for a 1.8 V analog domain on SKY130,
with one sensor-input pad cell. It holds the rail at 3.7 V or less while it
sinks a 1 A, 100 ns transmission-line pulse (TLP), does not latch on a 2 ns
power-on edge, releases within 300 ns after a supply glitch ends, clamps a
charge that raises the rail slowly at 4.5 V or less, and draws a few nA in
standby at 27 C and about 40 nA at 85 C. Its holding loop stays settled
with up to 10 nF of domain decoupling at every corner and crossing. It is meant for a power-gated domain
that ramps up fast at every frame.

The clamp device is a 5000 um pfet_01v8 BigFET from VDD to VSS. Its gate,
node A, is held at VDD through Rn. A fast edge on VDD couples node A upward
through the BigFET's own gate capacitances by only part of the edge, because
the trim capacitor Ct holds A toward VSS, so the BigFET and the sense PMOS Mp
turn on. Mp drives a string of three isolated-NPN diode stages into node B,
which Rp holds at VSS. Once B passes the threshold of the pull-down Mn, Mn
pulls A low and the clamp latches. The latch can hold only while VDD is above
the holding voltage, three diode drops plus Mn's gate voltage (2.80 V at ff,
85 C, up to 3.45 V at ss, -40 C). Beside Mn, a fast path (Mi, Ri and Cf)
moves node A against the rail in proportion, which damps the holding loop
against a large domain capacitance. The holding voltage is above the 1.98 V
supply, so a power-on edge or a glitch that has ended leaves the clamp off.
A level path starts the latch on amplitude alone, so that a charge that
raises the rail too slowly for the edge trigger is still clamped: four
small junctions into 1 MOhm turn on a pull-down of node A once the rail
passes 2.9 V at ff, 85 C to 4.0 V at ss, -40 C. The technique
follows "PMOS-based power-rail ESD clamp circuit with adjustable holding
voltage controlled by ESD detection circuit" (C.-T. Yeh and M.-D. Ker,
Microelectronics Reliability, 2012, section 2).

The kit's RC-triggered clamp, sky130_fd_io__top_lvclamp, holds the rail lower
at 1 A, but stays on for about a microsecond after a 2 ns power-on edge and
draws about 0.4 A there (section 8).

Sections 1 to 10 describe the 1.8 V macro. Its 3.3 V variant, abeclamp33,
is the same circuit on g5v0d10v5 devices with five diode stages and a
level path of its own, drawn and signed off on its extracted blocks, and
is described in section 11.

2 Block diagram
===============

The macro is eight SPICE subcircuits. The detector (coupling, feedback,
diodes and level path), the BigFET and the pad cell are drawn.

::

   VDD ──┬─────────────┬────────────────────┬──────────────┬──────────┬─── VDD
         │             │                    │ S, NW        │          │
        Rn          Mp ┤◄── A          A ──►┤ BigFET    up diode   Msw ┤◄── A
         │             │ K                  │ D            │          │
     A ──┤             ▼ D1                 │       PAD ───┼── Rsec ──┼── GATE
         │             ▼ D2                 │              │          │
         ├─── D Mn     ▼ D3                 │         down diode  secondary
         │    G ◄──────┤ B                  │              │     diode pair
        Ct            Rp                    │              │          │
         │             │                    │              │          │
   VSS ──┴─────────────┴────────────────────┴──────────────┴──────────┴─── VSS
     coupling      feedback, diodes        bigfet              pad

The parts and their sizes are listed in the table below.

========================  ====================================================
Part                      Device and size
========================  ====================================================
Rn                        res_high_po, 0.35 x 2.46 um, 3.35 kOhm at typical
Ct                        MIM capacitor (cap_mim_m3_1), 56 x 56 um, about 6.3 pF
Mp                        pfet_01v8, 120 / 0.25 um, 24 fingers
Mn                        nfet_01v8, 10 / 0.18 um, 2 fingers
Rp                        res_high_po, 0.35 x 47 um, about 47 kOhm
Mi                        nfet_01v8, 16 / 0.18 um, 4 fingers, gate on B
Ri                        res_high_po, 0.35 x 8 um, VDD to F
Cf                        MIM capacitor (cap_mim_m3_2), 70 x 70 um, F to A
Mc                        pfet_01v8, 4 / 0.18 um, diode from VDD to F
Q1 to Q4                  one npn_05v5_W1p00L1p00 each, diode-connected
RL                        res_high_po, twenty 0.35 x 50 um in series, 1 MOhm
Ml                        nfet_01v8_lvt, 32 / 0.18 um, gate on G
Ms                        pfet_01v8, 32 / 0.18 um, gate on B, A to Ml
D1 to D3                  two npn_05v5_W1p00L2p00 a stage, diode-connected
BigFET                    pfet_01v8, 5000 / 0.25 um, ten rows of 100 fingers
Pad primary diodes        pd2nw_05v5 300 um2 up, pw2nd_05v5_nvt 400 um2 down
Rsec                      res_high_po, 0.35 x 21.2 um, about 22 kOhm
Pad secondary diodes      pd2nw_05v5 92.8 um2 up, pw2nd_05v5_nvt 20.25 um2 down
Msw                       pfet_01v8, 4 / 0.25 um, gate on node A
BigFET straps             0.0979 Ohm (VDD side), 0.0912 Ohm (VSS side)
Pad diode contacts        0.542 Ohm on PAD (up diode, anode and cathode)
========================  ====================================================

The strap and contact resistances are those of the drawn BigFET and pad
cell at the kit's high sheet and contact figures, as printed by their layout
scripts (0.0695 and 0.0639 Ohm, and 0.351 Ohm, at typical). Extraction is
capacitance only, so the top level carries them as resistors at every
corner. The fast path and the level path act on node A inside the
detector, as drawn below. Mi (gate B) pulls F down against Ri, Cf couples
F into A, and Mc holds F within a threshold of VDD while the latch holds.
The four NPNs Q1 to Q4 and RL set the level, Ml pulls A down once G passes
its threshold, and Ms, gated by B, opens the path once the latch holds.

::

   VDD ──┬───────────┬────────────── VDD ──┬─────────────────────────────
         │           │                     ▼ Q1
        Ri          Mc (gate and drain     ▼ Q2
         │           │  on F)              ▼ Q3
     F ──┴───────────┤                     ▼ Q4
                     │                     │                  A
                 D Mi├── G ◄── B      G ───┤                  │ S
                     │                     │         B ──► Ms ┤ (pfet)
     A ─── Cf ─── F  │                    RL                  │ M
                     │                     │         G ──► Ml ┤ (lvt nfet)
                     │                     │                  │
   VSS ──────────────┴────────────── VSS ──┴──────────────────┴──────────
          fast path                          level path

3 Pins
======

The macro has four pins.

======  ==========  ===========================================================
Pin     Type        Function
======  ==========  ===========================================================
VDD     supply      protected 1.8 V rail, BigFET source and n-well
VSS     ground      domain ground, BigFET drain and substrate
PAD     analog in   sensor input pad, protected by the primary diodes
GATE    analog out  sensor gate node behind the 22 kOhm secondary resistor
======  ==========  ===========================================================

4 Operating conditions
======================

The macro is rated for the conditions below. Every figure of section 5 is
held at the five corners in the second table.

================================  =========  =========  ======
Condition                         Least      Greatest   Unit
================================  =========  =========  ======
Supply VDD                        1.62       1.98       V
Temperature                       -40        85         C
Domain capacitance on VDD         1 pF       10 nF      (section 10.2)
Supply ramp at power-on           2 ns       any        0 to 1.98 V
================================  =========  =========  ======

The sign-off corners are listed below. The fifth is the crossing of fast
transistors with high passives, which gave the slowest node A of the
crossings and is held as a corner.

============  =======  ======  ============  ===================
Corner        Process  VDD     Temperature   Resistors, MIM
============  =======  ======  ============  ===================
tt            tt       1.80 V  27 C          typical
ss_cold       ss       1.62 V  -40 C         high
ss_hot        ss       1.62 V  85 C          high
ff_hot        ff       1.98 V  85 C          low
ff_hot_phi    ff       1.98 V  85 C          high
============  =======  ======  ============  ===================

5 Electrical characteristics
============================

The table below lists every row of the specification, the rows that the
design adds, and the model's rows. Figures are from ``signoff run
signoff/abeclamp.toml`` at commit a35c2ec, with the detector, the BigFET and
the pad cell simulated from their extracted netlists (capacitance only, with
the strap and contact resistances above). The worst figure over the five
corners is given with its corner. Every ESD figure is the mean from 30 to
90 ns of the pulse, from 50 Ohm with 2 ns edges, into a 1 pF domain unless
a row says otherwise. The holding pulse is 10 V from 50 Ohm into 1 pF and
40 V into 1 nF. The rows on 10 nF use the windows of the domain sweep
(section 6.5), which start when the rail first reaches 90 % of the
holding voltage.

.. list-table::
   :header-rows: 1
   :widths: 38 12 10 8 16 16

   * - Characteristic
     - Limit
     - Worst
     - Unit
     - Corner
     - View
   * - Rail at a 1 A, 100 ns TLP on VDD
     - at most 4
     - 3.645
     - V
     - ss_cold
     - extracted
   * - Rail at a 1 A TLP from PAD to VSS, typical
     - at most 4
     - 3.316
     - V
     - tt
     - extracted
   * - Rail at a 1 A TLP from PAD to VSS, every corner
     - at most 4
     - 3.645
     - V
     - ss_cold
     - extracted
   * - Holding voltage, ff, 85 C
     - at least 2.1
     - 2.838
     - V
     - ff_hot
     - extracted
   * - Holding voltage, 10 mismatch samples, ff, 85 C
     - at least 2.1
     - 2.832
     - V
     - ff_hot
     - extracted
   * - Clamp stays on: least current over mean, 10 to 95 ns
     - at least 0.5
     - 0.949
     - 
     - ss_cold, 1 nF
     - extracted
   * - Holding loop settled: rail peak to peak, 30 to 90 ns
     - at most 5
     - 1.248
     - %
     - ff_hot_phi, 1 nF
     - extracted
   * - Supply current from 100 ns after a 2 ns power-on to 1.98 V
     - at most 100
     - 20.02
     - uA
     - ff_hot_phi
     - extracted
   * - Supply current from 300 ns after a 50 ns glitch of 3.0 V above 1.98 V
     - at most 10
     - 7.233
     - uA
     - ff_hot_phi, 1 nF
     - extracted
   * - Standby current at 1.8 V, tt, 27 C
     - at most 200
     - 2.707
     - nA
     - tt
     - extracted
   * - Standby current at 1.98 V, ff, 85 C
     - at most 5000
     - 42.32
     - nA
     - ff_hot
     - extracted
   * - Model against transistors, rail at 1 A
     - at most 10
     - 0.824
     - %
     - ff_hot_phi
     - model and extracted
   * - Rail at a 2 A TLP (stretch)
     - at most 4.5
     - 4.284
     - V
     - ss_hot
     - extracted
   * - Pad gate above the rail, 1 A from PAD (stretch)
     - at most 0.7
     - 0.196
     - V
     - tt
     - extracted
   * - Rail below the supply 30 ns after a 2 A, 10 ns pulse with 0.2 ns
       edges (own row)
     - at most 180
     - 8.725
     - mV
     - ff_hot
     - extracted
   * - Model's fitted holding voltage, ff, 85 C (own row)
     - at least 2.1
     - 2.806
     - V
     - ff_hot
     - model
   * - Holding-loop phase margin, 1 pF, 1 nF and 10 nF (own row)
     - at least 45
     - 48.88
     - deg
     - ss_cold, 1 nF
     - extracted
   * - Rail peak to peak on 10 nF, from the rail's reach (own row)
     - at most 5
     - 2.020
     - %
     - ss_hot, 10 nF
     - extracted
   * - Clamp on ratio on 10 nF, from the rail's reach (own row)
     - at least 0.8
     - 0.475
     - 
     - ss_hot, 10 nF, missed
     - extracted
   * - Rail peak, first 10 ns of a 1 A TLP with 0.2 ns edges (own row)
     - at most 5
     - 4.539
     - V
     - ff_hot
     - extracted
   * - Pad voltage, 1 A TLP from PAD to VSS (own row)
     - at most 5.5
     - 5.320
     - V
     - ss_cold
     - extracted
   * - Rail peak under a slow charge, 1 and 100 mV/ns (own row)
     - at most 4.5
     - 4.000
     - V
     - ss_cold, 10 nF, 1 mV/ns
     - extracted
   * - Rail peak under a slow charge, 10 mV/ns (own row)
     - at most 4.5
     - 4.157
     - V
     - ss_cold, 10 nF, 10 mV/ns
     - extracted
   * - Trigger level, 1 V/us ramp, ss, -40 C (own row)
     - at most 4.1
     - 4.001
     - V
     - ss_cold
     - extracted

The standby figures include ngspice's minimum conductance across each
junction of the extracted BigFET, whose 1000 fingers are merged into one
device, about 1.8 nA at 1.8 V. It is not a device leak. The level path's
stack draws about 30 nA of the 42 nA at ff, 85 C, against a design budget
of 50 nA for the whole macro. The on ratio on 10 nF misses its row at every
corner (0.47 to 0.55, failure note 1.21) and is listed on signoff/pending.
The pad-gate figure is with the gate of a 10 / 0.5 um nfet_01v8 on GATE,
and grows with a heavier load on GATE. The pad cell's own configuration
holds the rail and the gate of the pad zap on the drawn cell alone (0.171 V
above the rail at worst). Its LVS is open for a Magic read-back fault of
the native-threshold diodes, listed on signoff/pending, and
``make pad-lvs`` reads the same GDS back with its hierarchy and requires
netgen's unique match in its stead.

Other figures from the same run are listed below, at tt.

================================================================  ==============  ======
Figure                                                            tt              Unit
================================================================  ==============  ======
Rail peak over the first 10 ns of the 1 A pulse (2 ns edges)      4.05            V
Rail peak over the first 10 ns, worst (ss_cold)                   4.15            V
Node A during the 1 A pulse (30 to 90 ns)                         0.89            V
Coupling gain at 50 MHz (0.372 to 0.425 over the corners)         0.409
Node A time constant, Rn times its capacitance (25.8 to 38.5 ns)  30.5            ns
Holding-loop crossover, 1 pF / 1 nF / 10 nF                       82 / 77 / 23    MHz
Holding-loop phase margin, 1 pF / 1 nF / 10 nF                    88 / 50 / 57    deg
Rail peak, 0.2 ns edges, 2 A (6.34 to 6.94 V over the corners)    6.65            V
Clamp peak during the glitch, 1 pF / 1 nF                         372 / 623       mA
Clamp peak during the 2 ns power-on edge                          36.0            mA
Charge of the first 100 ns of the power-on edge                   0.158           nC
Pad voltage at 1 A from PAD                                       4.87            V
Trigger level on a 1 V/us ramp (2.94 to 4.00 V over the corners)  3.46            V
================================================================  ==============  ======

The power-on charge is the supply charge from the start of the 2 ns edge
to 100 ns later. It is 0.082 to 0.55 nC over the corners (0.55 nC at
ff_hot_phi), of which the BigFET carries all but the domain's and the
macro's own charging. The kit's clamp is compared in section 8. The
trigger level is the rail at which the clamp current first passes 10 mA
on a 1 V/us ramp through 1 Ohm (``level`` testbench, run at the five
corners with ``signoff sim`` at the same commit). It lies above the
holding voltage at every corner, by 0.10 V at ff, 85 C.


6 Typical curves
================

Each curve comes from a make target that runs fresh simulations and writes a
record under runs/ and a picture under doc/. Each record names its command,
date, commit and view, and so does each picture's caption.

6.1 TLP current against voltage
-------------------------------

The picture below is from ``make tlp-iv`` (runs/tlp_iv.txt, commit
e521995), with the detector, the BigFET and the pad cell extracted. Each
point is a 100 ns pulse from 50 Ohm into VDD with a 1 pF domain, its
current and rail the means from 30 to 90 ns. Up to 1.3 to 1.5 A, depending
on the corner, the latch regulates node A, and the rail rises by 0.17 to
0.23 V from 0.1 A to 1 A. Beyond that node A reaches VSS, the BigFET is
fully driven, and the rail climbs with a slope of about 1.7 Ohm.

.. image:: tlp_iv.png

The table below gives the rail at 1 A and 2 A and its peak in the first
10 ns of the pulse, from the same record.

==========  ==========  ===========  ==========  ===========
Corner      1 A, mean   1 A, peak    2 A, mean   2 A, peak
==========  ==========  ===========  ==========  ===========
tt          3.316 V     4.053 V      3.971 V     5.239 V
ss_hot      3.074 V     4.019 V      4.283 V     5.559 V
ff_hot      3.020 V     3.889 V      3.986 V     5.240 V
==========  ==========  ===========  ==========  ===========

The peak comes before the latch has pulled node A down, while the BigFET is
driven only by the coupled part of the edge. It passes 5.0 V, the budget
for the thin oxide of the BigFET, Mn and the protected domain, from 1.7 A
at ss_hot (5.00 V) and from 1.9 A at tt and ff_hot. The macro is rated for
1 A, where the peak is 4.15 V at worst with 2 ns edges (ss_cold) and
4.54 V with 0.2 ns edges (ff_hot, section 5).

6.2 The 1 A pulse
-----------------

The picture below is from ``make waveforms`` (runs/waveforms.txt, commit
f8bd8b8), at tt, with the detector, the BigFET and the pad cell extracted.
The rail overshoots to 4.05 V while node A is coupled up and B rises, then
settles at 3.32 V as Mn and the fast path pull A to 0.89 V. The shaded band
is the 30 to 90 ns window of the rows. At the end of the pulse the falling
rail couples A below VSS, and A recovers through Rn.

.. image:: pulse_1a.png

6.3 Power-on against glitch
---------------------------

The picture below is from the same run. The 2 ns power-on edge to 1.98 V
couples the BigFET on for a few nanoseconds (36 mA peak, 0.16 nC in the
first 100 ns), but the rail never passes the holding voltage, so the latch
never sets, and the current is 11 uA 100 ns after the edge. The 3.0 V
glitch lifts the rail above the holding voltage, so the clamp latches and
draws about 0.4 A from the 4.7 Ohm supply, and releases when the glitch
ends. Its current is under 1 uA 300 ns after the glitch ends.

.. image:: poweron_glitch.png

6.4 Standby current against temperature
---------------------------------------

The picture below is from ``make standby-temp`` (runs/standby_temp.txt,
commit e521995). The figure is that of the standby row: the mean supply
current over the last 1 us of a 10 us ramp to the supply and a 10 us hold,
with PAD at VSS. It is given with the blocks extracted and on their
schematics.

.. image:: standby_temp.png

==============  =================  =================  ====================
Temperature     tt 1.8 V,          ff 1.98 V,         tt 1.8 V / ff 1.98 V,
                extracted          extracted          schematic
==============  =================  =================  ====================
-40 C           2.16 nA            2.46 nA            0.20 / 0.30 nA
27 C            2.71 nA            3.21 nA            0.56 / 0.90 nA
85 C            12.1 nA            42.3 nA            10.3 / 39.7 nA
==============  =================  =================  ====================

Of the extracted figures, 1.80 nA at 1.8 V and 1.98 nA at 1.98 V are
ngspice's minimum conductance of 1e-12 S across the drain junction of each of
the 1000 merged BigFET fingers, which is not a device leak. The schematic
simulates the BigFET as ten rows and carries a hundredth of it. Without it
the macro draws about 1 nA up to 27 C and 10 to 40 nA at 85 C, most of it
in the level path's junction stack, which draws about 30 nA at 1.98 V,
85 C (failure note 1.27).

6.5 Domain capacitance
----------------------

The picture below is from ``make cdomain-sweep`` (runs/cdomain_sweep.txt,
commit e521995), with the detector, the BigFET and the pad cell extracted.
The domain capacitance on VDD runs from 1 pF to 10 nF. Behind 50 Ohm a
domain above about 2 nF reaches the holding voltage only after the 10 ns at
which the locked rows' fixed windows begin, so here every window starts a
fixed time after the rail first reaches 90 % of the corner's holding
voltage on 1 pF: the on-ratio window 10 ns after it and lasting 85 ns, and
the ripple and rail windows 30 ns after it and lasting 60 ns. The pulses
are 200 ns long, so each window ends inside the pulse. The specification's
rows hold at 1 pF and 1 nF with their own fixed windows (crosses), and the
project's own rows hold the 10 nF point of this sweep.

.. image:: cdomain_sweep.png

The table below lists the sweep's figures at the corner that binds each.

==========  ============  ===============  ================  ==================
Domain      Rail at 1 A,  On ratio,        Ripple,           After the glitch,
            ss_cold       ss_cold          ss_cold           ff_hot_phi
==========  ============  ===============  ================  ==================
1 pF        3.644 V       0.998            0.75 %            4.09 uA
100 pF      3.644 V       0.998            0.74 %            5.20 uA
1 nF        3.645 V       0.949            0.34 %            7.23 uA
2 nF        3.646 V       0.915            0.53 %            6.98 uA
5 nF        3.648 V       0.907            1.21 %            10.1 uA
10 nF       3.651 V       0.510            0.94 %            8.99 uA
==========  ============  ===============  ================  ==================

The rail at 1 A does not depend on the domain, and the holding loop
settles within 1.6 % at the sweep's corners up to 10 nF (2.0 % at ss_hot
and 4.5 % at the -40 C crossing with low passives, section 5 and
runs/crossings.txt). Up to 5 nF the clamp takes the holding pulse over
promptly (on ratio 0.90 or more). With 10 nF it takes over more slowly,
0.51 to 0.53 here and 0.47 to 0.55 over the sign-off corners, against the
project's own 0.8 (failure note 1.21). The glitch current is the supply
current 300 ns after the glitch ends: the BigFET carries under 0.7 uA of
it, the domain's own discharge up to 4 uA at 5 nF, and the rest is node A
and node F settling back through Rn and Ri after the latch releases
(failure note 1.30). It passes 10 uA only at 5 nF at ff_hot_phi (10.1 uA),
where no row holds it. On large domains at tt and ss_cold the glitch is
filtered so much that the clamp does not fire. The sweep runs at three of
the sign-off corners, tt, ss_cold and ff_hot_phi.

6.6 Rail of twenty clamps
-------------------------

The picture below is from ``make rail`` (runs/rail_of_twenty.txt, commit
f8bd8b8). It is the behavioural model of section 7, fitted afresh at tt and
ss_hot to the extracted detector and BigFET, with twenty clamps at a 200 um
pitch on a VDD bus of metal 5 over a VSS bus of metal 4, both 20 um wide.
Each segment is 10 squares, 0.29 Ohm (VDD) and 0.47 Ohm (VSS) at tt, with
the kit's sheet resistance and its temperature coefficient, and 0.43 and
0.66 Ohm at ss_hot with high resistance. Each clamp has 1 pF of domain. The
1 A TLP and a 2 kV HBM pulse (100 pF, 1.5 kOhm, 7.5 uH, 1.22 A peak) are
applied at one end and at the middle.

.. image:: rail_of_twenty.png

The table below gives the zapped clamp's share, the rail at the zapped pad
and at the far end (clamp 20).

=========================  ==========  ================  ================
Case                       Zapped      Rail at the pad,  Far end,
                           share       peak / mean       peak / mean
=========================  ==========  ================  ================
1 A TLP, end, tt           81.9 %      3.435 / 3.294 V   3.113 / 3.104 V
1 A TLP, middle, tt        69.4 %      3.453 / 3.268 V   3.119 / 3.109 V
1 A TLP, end, ss_hot       83.0 %      3.181 / 3.046 V   2.805 / 2.797 V
1 A TLP, middle, ss_hot    71.1 %      3.184 / 3.012 V   2.811 / 2.803 V
2 kV HBM, end, tt          80.5 %      3.335 V peak      3.116 V peak
2 kV HBM, middle, tt       67.3 %      3.316 V peak      3.118 V peak
2 kV HBM, end, ss_hot      82.0 %      3.104 V peak      2.810 V peak
2 kV HBM, middle, ss_hot   69.5 %      3.065 V peak      2.810 V peak
=========================  ==========  ================  ================

Because a latched clamp holds the rail on a line of 0.18 to 0.26 Ohm,
flatter than one bus segment, the clamp at the zap carries most of the
current and every other clamp latches and holds its part of the rail near
the holding voltage. The far end sees the holding voltage, not the zapped
pad's rail. The shares of the second and third clamp add about 17 % (end)
and 29 % (middle, both sides). The holding line is steeper than before the
fast path was added, so the neighbours take a larger share than the 10 and
20 % of the earlier design.

The same bus with three clamps and the 1 A TLP at one end, at tt, was run
once on the extracted transistors and on the model. The table below gives
both, from the same record.

==========================  ============  =========  ===========
Figure                      Transistors   Model      Difference
==========================  ============  =========  ===========
Share of clamp 1            81.21 %       81.93 %    +0.72 point
Share of clamp 2            13.87 %       14.87 %    +1.00 point
Share of clamp 3            4.92 %        3.21 %     -1.72 point
Rail at the pad, mean       3.292 V       3.294 V    +0.06 %
Rail at the pad, peak       3.362 V       3.578 V    +6.4 %
Far end, mean               3.114 V       3.134 V    +0.65 %
Far end, peak               3.132 V       3.406 V    +8.7 %
==========================  ============  =========  ===========

The HBM cases were not run on transistors.

6.7 Slow charges
----------------

A charge that raises the rail more slowly than about 0.1 V/ns leaves node A
following the rail, so the edge trigger never fires, and above the holding
voltage the unlatched state is stable too. The level path starts the latch
on amplitude alone. Its level, the rail at which the clamp current first
passes 10 mA on a 1 V/us ramp, is 2.94 V at ff, 85 C, 3.46 V at tt and
4.00 V at ss, -40 C (``level`` testbench at the five corners, extracted,
commit a35c2ec), and 2.94 to 3.99 V over the crossings (runs/crossings.txt).
It lies above the holding voltage at every corner, so a latch that it
starts can hold.

The slow-charge testbench charges the unpowered domain from 50 V through
the resistor that gives 1, 10 or 100 mV/ns on 1 nF or 10 nF, and holds the
source on for 6 V of unclamped charge plus 2 us. The table below gives the
rail's peak over the run, the least and the greatest over the five corners,
from the run of section 5. The limit of both rows is 4.5 V, the 2 A
stretch rail of the specification, because the same thin oxide stands
across it.

==========  ==========  ==================  ==================
Domain      Rate        Peak, least         Peak, greatest
==========  ==========  ==================  ==================
1 nF        1 mV/ns     2.898 V             3.969 V (ss_cold)
1 nF        10 mV/ns    3.116 V             4.123 V (ss_cold)
1 nF        100 mV/ns   2.827 V             3.546 V (ss_cold)
10 nF       1 mV/ns     2.935 V             4.000 V (ss_cold)
10 nF       10 mV/ns    3.157 V             4.157 V (ss_cold)
10 nF       100 mV/ns   3.284 V             3.901 V (ss_cold)
==========  ==========  ==================  ==================

At 100 mV/ns the edge trigger fires first, at a lower rail. Below it the
level path fires, and the rail overshoots the level by 0.15 to 0.2 V at
10 mV/ns while the latch takes the charge over. At the crossings the peak
is 4.22 V at worst (ss, -40 C with low passives, 10 nF at 100 mV/ns, where
the edge trigger is slowest).

The picture below is from ``make slow-charge`` (runs/slow_charge.txt,
commit f8bd8b8), at tt and ss_cold, with the detector, the BigFET and the
pad cell extracted. A source of 100 mA into 10 nF fires the latch at
3.63 V (tt) and 4.14 V (ss_cold), and the latch then holds the rail at
3.16 and 3.51 V for as long as the source lasts. A source of 1 mA into
1 nF is too weak to hold the latch, and the clamp never fires: the level path turns the BigFET on just enough to carry the source
(0.66 to 0.71 mA into the BigFET) and holds the rail at the level, 3.39 V
at tt and 3.95 V at ss_cold, without cycling.

.. image:: slow_charge.png

7 Behavioural model
===================

7.1 Equations
-------------

models/abeclamp.va is a Verilog-A model (module abeclamp_va, pins VDD and
VSS) compiled by OpenVAF for ngspice (``make model``). It is continuous-time:
the latch is a state variable with smooth switches, and there are no timers
or event functions. With V the rail (VDD to VSS), x the coupled drive of
the BigFET (VDD minus node A) and s the latch state from 0 to 1, it solves

.. math::

   \tau \frac{dx}{dt} + x = \tau (1 - G) \frac{dV}{dt}

   \tau_s \frac{ds}{dt} = \sigma\left(\frac{V - V_h + 4 v_e}{v_e}\right)
       \left[1 - \left(1 - \sigma\left(\frac{s - 1/2}{s_e}\right)\right)
       \left(1 - \sigma\left(\frac{x - V_{trig}}{s_e}\right)\right)\right] - s

   I = C_{in} \frac{dV}{dt} + g_{leak} V + s \, I_{on}(V)

   I_{on} = \frac{I_{line}}{\left(1 + (I_{line}/I_{full})^{k}\right)^{1/k}},
   \quad I_{line} = \frac{p(V - V_h)}{R_{on}},
   \quad I_{full} = \frac{p(V - V_{fet})}{R_{fet}}

where σ is the logistic function, p(u) = (u + sqrt(u² + v_e²))/2 is a
smooth ramp, v_e = 5 mV, s_e = 0.05, k = 6, and τ_s is t_latch (1 ns) while
the latch sets and τ while it releases. The first line is node A following
the rail through the gate capacitances and recovering through Rn. The
second is the latch: it sets when the coupled drive passes V_trig while the
rail is above the holding voltage, then holds itself, and drops once the
rail falls about 20 mV below V_h. The third and fourth are the clamp
current: along the holding line of slope R_on while the latch regulates
node A, and along the fully driven BigFET once node A reaches VSS.

7.2 Fit
-------

The command testbench model_check (models/model_check.py, fit in
measure/model_fit.py) runs at each corner through signoff, on the same
extracted netlists as every other row. It takes each parameter from its own
simulation of the transistors, then runs the model and the transistors on
the same 1 A pulse. The 1 A point is not among the fitted ones, so the
compared rail is a prediction.

================  ============================================================
Parameter         Taken from
================  ============================================================
G, τ              a 0.2 V, 0.5 ns step on the rail from standby: least-squares
                  fit of VDD minus node A to the first-order equation
C_in              the charge that the same step draws, over 3 ns
g_leak            standby current after a 10 us ramp to the corner's supply
V_h, R_on         least-squares line through pulses at 0.1, 0.25, 0.5, 0.75 A
V_fet, R_fet      line through pulses at 1.5 and 2 A
V_trig, t_latch   fixed at 0.7 V and 1 ns
================  ============================================================

The parameters at each corner from the run of section 5 (commit a35c2ec)
are listed below.

=============  =====  ======  ======  ======  ======  =======  ======  =======  ======  ======  ======
Corner         G      τ (ns)  C_in    Leak    V_h     R_on     V_fet   R_fet    Rail,   Rail,   Error
                              (pF)    (nA)    (V)     (Ohm)    (V)     (Ohm)    trans.  model   (%)
=============  =====  ======  ======  ======  ======  =======  ======  =======  ======  ======  ======
tt             0.429  37.2    7.50    3.10    3.129   0.200    1.809   1.080    3.316   3.334   0.52
ss_cold        0.422  43.4    7.84    2.31    3.475   0.185    3.151   0.382    3.645   3.666   0.58
ss_hot         0.398  43.6    7.69    5.35    2.824   0.263    0.939   1.671    3.074   3.098   0.77
ff_hot         0.446  31.7    7.19    42.40   2.806   0.228    1.064   1.460    3.020   3.041   0.68
ff_hot_phi     0.401  46.9    7.37    32.94   2.774   0.224    0.975   1.492    2.981   3.005   0.82
=============  =====  ======  ======  ======  ======  =======  ======  =======  ======  ======  ======

The leak is the standby current at the corner's supply, and g_leak is that
current over the supply. The rails are the means from 30 to 90 ns of the
1 A pulse on the transistors and on the model, and the error is the row
model_rail_1a. The model's rail is within 0.9 % of the transistors' at
every corner, against the specification's 10 %. V_fet and R_fet rest on two
pulses. At ss_cold the 1.5 A and 2 A pulses still lie near the holding line,
so they come out as 3.15 V and 0.38 Ohm there. They matter only above about
1.2 A. The holding line is about twice as steep as before the fast path was
added (0.18 to 0.26 Ohm), because the loop's low-frequency gain was lowered
to 6 to 8 (15 to 18 dB) for the 10 nF domain. The model has no level
trigger: it fires only on the coupled drive, so it does not show how a
slow charge is clamped.

7.3 Limits of the model
-----------------------

The model covers positive stress from VDD to VSS. It has no reverse diode
(the BigFET's drain junction to its n-well, which carries a VSS-to-VDD zap),
no pad cell, and no temperature input, since a corner enters only through
its fit. V_trig and t_latch are not fitted, so the first nanoseconds of a
pulse are not held to the transistors. In the rail check of section 6.6 the
model's peak at the zapped clamp is 6.4 % high and at the far end 8.7 %
high, while the mean rails agree within 0.7 %. The model does not show the few
nanoseconds of coupled current on a power-on edge (36 mA peak at tt), nor
the dip of the rail when node A is coupled below VSS by a fast falling edge.
The smooth edges of the latch let a latched model clamp carry up to about
10 mA (at tt) in the last 20 mV below V_h before the latch drops.

The model's fitted holding voltage is held at ff, 85 C to the specification's
2.1 V by the own row of section 5, so that a slip that lowers the
transistors' holding voltage also fails the model. With node B's trunk
tapped at the first stage of the drawn string (the string_tap fault),
model_check fits V_h = 1.41 V at ff_hot against 2.765 V for the drawn
design, and the row fails. The model has no term for the fast path: its
coupling and holding line are fitted with the path in place.

8 Comparison with the kit's clamp
=================================

The kit's RC-triggered clamp sky130_fd_io__top_lvclamp was run on the same
stimuli by ``make kit-comparison`` (runs/kit_clamp_comparison.txt, commit
e521995) at the five corners. It is instantiated from the kit's own netlist
and simulated on the same models. That netlist carries no wiring resistance
and no junction areas. abeclamp runs with its detector, BigFET and pad cell
extracted, and the kit clamp alone. Its port ogc_lvc connects to no device
and is tied to VDD, as the kit's Verilog view ties it. The table below
gives the range of each figure over the five corners. The power-on charges
are printed by the same power-on testbenches of that run.

.. list-table::
   :header-rows: 1
   :widths: 40 18 18 24

   * - Figure
     - abeclamp
     - kit clamp
     - Limit
   * - Standby current, tt, 1.8 V
     - 2.71 nA
     - 1.59 nA
     - 200 nA, both met
   * - Standby current, ff, 1.98 V, 85 C
     - 42.3 nA
     - 280 nA
     - 5 uA, both met
   * - Supply current from 100 ns after a 2 ns power-on
     - 8.4 to 20.0 uA
     - 386 to 431 mA
     - 100 uA, kit missed at every corner
   * - Clamp peak during the power-on edge
     - 21 to 74 mA
     - 386 to 431 mA
     -
   * - Supply charge, first 100 ns of the power-on edge
     - 0.082 to 0.55 nC
     - 38.0 to 42.4 nC
     -
   * - Supply current from 300 ns after the glitch, 1 pF and 1 nF
     - 0.46 to 7.23 uA
     - 0.06 to 0.20 uA
     - 10 uA, both met
   * - Rail at 1 A, mean of 30 to 90 ns
     - 2.98 to 3.65 V
     - 2.31 to 2.62 V
     - 4.0 V, both met
   * - Rail peak, 0 to 10 ns of the 1 A pulse
     - 3.82 to 4.15 V
     - 2.33 to 2.65 V
     -
   * - Area
     - 22267 um2, three drawn blocks
     - 8498 um2
     -

.. image:: kit_clamp_comparison.png

The kit's clamp is triggered by its RC timer on any fast edge, so a 2 ns
power-on edge turns it on for about a microsecond: it draws about 0.4 A,
about 40 nC in the first 100 ns, and its current is still above 100 uA
1.5 us after the edge. abeclamp draws a few tens of mA for a few
nanoseconds, under 0.7 nC, and never latches, because the rail stays below
its holding voltage. The kit's clamp holds the rail 0.3 to 1.3 V lower at
1 A, part of which is the 0.19 Ohm of BigFET contacts and straps that
abeclamp carries and the kit's netlist leaves out, and it overshoots far
less in the first 10 ns. It also leaks about 7 times more at ff, 85 C,
where abeclamp's level path draws most of its 42 nA, though both are far
inside the limit. Its area is about two fifths of
abeclamp's.

9 Layout
========

The detector, the BigFET and the pad cell are drawn by Magic scripts under
layout/ and rendered from their GDS by layout/render.py (``make pictures``).
Areas are bounding boxes, from the scripts' printout and signoff's area
figure at commit a35c2ec.

==================  ===============  ==========  ============================
Block               Size (um)        Area (um2)  Source
==================  ===============  ==========  ============================
abeclamp_detector   112.3 x 71.0     7977        drawn, level path under Ct (5672 before the fast path)
abeclamp_bigfet     128.0 x 73.0     9344        drawn (6935 with one licon column)
abeclamp_pad        84.4 x 58.6      4946        drawn
==================  ===============  ==========  ============================

.. image:: abeclamp_detector.png

.. image:: abeclamp_bigfet.png

.. image:: abeclamp_pad.png

The detector stacks Cf (cap_mim_m3_2) over Ct (cap_mim_m3_1), with node A on
the metal 4 between them, and places Rp, Ri and Rn under the part of Cf
that overhangs Ct. Mn and Mp are one group with a dummy finger at each end,
Mi has its own dummies, and the six NPNs sit in three rows of two, one stage
a row. B, K and F are labelled on metal 3 trunks, and Mc sits above Mp. The
level path is placed under Ct, whose bottom plate on VSS shields node G from
A and F. RL is one array of twenty 50 um segments wired in series on metal
1, the four NPNs form a square, and Ms and Ml sit side by side, each with a
dummy finger at each end. The BigFET has ten rows of
100 fingers with the drains inside, two licon columns on every inner strip,
metal 2 and 3 straps over the rows, an n-tap stripe between rows, a p+ ring
on VSS, and metal 4 and 5 buses at both ends. The pad cell has the up diode
as six 1 x 50 um stripes, each in its own n-tap ring on VDD, inside a p+
ring on VSS that collects the holes of its vertical PNP, and the down diode
as eight native-threshold stripes with their p+ rings on VSS, inside an
n-well ring on VDD that collects its electrons. Rsec, the secondary diodes
and Msw sit beside GATE, and the ports are labelled on metal 3.

10 Application notes
====================

10.1 Placement along a rail
---------------------------

A clamp conducts a zap at its own pads. Because a latched clamp holds the
rail on a line of 0.18 to 0.26 Ohm, flatter than a few hundred milliohms of
bus, the clamp at the zapped pad takes about 67 to 83 % of the current and
the others on the bus hold the rail near the holding voltage (section 6.6).
Place one clamp beside each supply pad of the domain, with its VDD and VSS
straps taken straight to the pad's bus. The bus between pad and clamp adds
its resistance times the full pulse current to the rail that the pad sees,
0.25 V for 0.25 Ohm at 1 A. Every circuit of the domain sees at least the
holding voltage during a zap (2.7 to 3.5 V over the corners), wherever it
sits.

10.2 Decoupling range
---------------------

The holding loop is damped by its fast path and holds a phase margin of
46 deg or more at 1 pF, 1 nF and 10 nF at every corner and crossing
(section 5, runs/crossings.txt). With up to 10 nF on the domain the
holding pulse's rail settles within 5 % at every corner and at every
crossing of the specification's ranges (4.5 % at worst, ss, -40 C with low
passives), and the rail stays below the 4.5 V of the slow-charge rows. The
clamp takes a pulse into 10 nF over more slowly than the design's own on
ratio of 0.8 asks (0.47 to 0.55 at the corners). At -40 C with low
passives a 10 nF rail rises too slowly for the edge trigger, and the level
path fires the latch at about 4.3 V, about 15 ns later than the on ratio's
window allows, so the on ratio reads near 0 there while the ripple is met.
The macro is rated for 10 nF of decoupling with that slower take-over, and
for 5 nF where a pulse must be taken over at once: at 5 nF the on ratio is
0.91 or more at tt, ss_cold and ff_hot_phi (section 6.5) and 0.90 or more
at the -40 C crossings (ss with low passives, sf, fs), run once by
``signoff sim`` on the extracted core at commit e521995. A large domain also filters a supply
glitch so that the clamp never fires, which is harmless.

10.3 Supply events
------------------

The clamp stays off on a supply edge as fast as 2 ns as long as the rail
stays below the holding voltage, 2.84 V at ff, 85 C, and below the level,
2.94 V there. A supply overshoot above that fires the clamp, on a fast
edge or a slow one, which then draws about 0.5 A from a 4.7 Ohm supply
until the overshoot ends, and releases within 300 ns (under 7.5 uA 300 ns
after the glitch at every corner and crossing). A regulator's overshoot on
the domain must stay below 2.8 V with a margin. While the clamp is
latched, the active secondary Msw ties the sensor gate to the rail, so the
sensor input reads near the rail during the event. A 2 A, 10 ns pulse
with 0.2 ns edges on the powered rail leaves the rail within 10.6 mV of the
supply 30 ns after its falling edge (own row of section 5, crossings
included). A 1 A pulse with 0.2 ns edges peaks at 4.76 V at worst in its
first nanoseconds, under the 5.0 V oxide budget, and a 2 A one at 6.3 to
7.0 V.

A charge that raises the rail slowly, such as an ESD event into a domain
behind its own decoupling, is clamped by the level path once the rail
passes 2.94 to 4.00 V (section 6.7). A source too weak to hold the latch
is held at the level by the level path without a latch, and the rail
stays there while the source lasts.

10.4 What the macro does not protect
------------------------------------

- Stress from VSS to VDD is carried by forward junctions, mainly the
  BigFET's drain junction to its n-well, and was not simulated under a
  pulse.
- The sensor pad is protected by its primary diodes to VDD and VSS, and
  relies on the rail clamp for PAD-to-VSS stress. Stress between this domain
  and another is outside the macro: cross-domain clamps and the substrate
  path are the chip's.
- CDM and system-level (IEC) pulses were not simulated, and the 2 kV HBM
  figure of section 6.6 comes from the behavioural model.
- A 2 A pulse peaks above 5.0 V for the first few nanoseconds, and one
  with 0.2 ns edges at up to 7.0 V (section 5).
- The pad holds 5.32 V at worst at 1 A from PAD (ss, -40 C), against the
  5.5 V rating of its down diode. On a positive pad zap 23 to 27 % of
  the current leaves the up diode as substrate current of its vertical
  PNP (section 10.5).

10.5 Pad cell under a zap
-------------------------

During a 1 A zap from PAD to VSS the current runs through the up diode
into VDD and through the rail clamp. The pad then sits at the rail plus the
up diode's drop and its 0.54 Ohm of contacts: 4.42 to 5.32 V over the
corners (pad_voltage, section 5). The down diode stands reverse-biased
across that voltage, so the pad is held to its 5.5 V rating. The up diode
is also the emitter of a vertical PNP whose collector is the substrate.
``make pad-substrate`` (runs/pad_substrate.txt) places kit pnp_05v5
devices beside the up diode in proportion to its area (26 of 3.4 x 3.4 um
for its 300 um2) and gives 226 to 268 mA of substrate current at 1 A, 23 to
27 % of the pad current (commit f8bd8b8, extracted blocks, tt, ss_cold,
ss_hot and ff_hot).
The p+ ring on VSS round the up diode collects these holes, and the
n-well ring on VDD round the down diode collects the electrons of a
negative zap. Neither ring is simulated: ngspice's diode models show
neither path and extraction is capacitance only.

11 The 3.3 V variant, abeclamp33
================================

11.1 Description
----------------

abeclamp33 is the same clamp for a 3.3 V analog domain, rated from 3.0 to
3.6 V and from -40 to 85 C, built on g5v0d10v5 devices. It holds the rail
at 5.8 V or less while it sinks a 1 A, 100 ns TLP, stays off on a 2 ns
power-on edge to 3.6 V, releases within 300 ns after a glitch of 5.5 V
above the 3.6 V supply ends, clamps a charge that raises the rail too
slowly for its edge trigger at 6.6 V or less, and draws 196 nA in standby
at 3.6 V, 85 C. The BigFET is a 5000 um pfet_g5v0d10v5 at its 0.5 um
minimum length, and the string has five isolated-NPN stages, one device a
stage, so that the holding voltage stays above the greatest supply at every
corner (4.31 V at ff, 85 C with high passives, up to 5.51 V at ss, -40 C,
on 1 pF). Its level path has six junctions into 2.7 MOhm and starts the
latch at 4.69 V at ff, 85 C and 6.26 V at ss, -40 C. A glitch that lifts
the rail only just past the level fails the release: it does not set the
latch, so Mr stays off and the level path holds node A low until RL has
emptied G. The detector, the BigFET and the pad cell are drawn, and every
figure of this section is from their extracted netlists unless it says
otherwise.

The kit's 3.3 V RC-triggered clamp, sky130_fd_io__top_hvclamp, holds the
rail lower at 1 A but stays on for a microsecond after a 2 ns power-on
edge (section 11.9).

11.2 Parts
----------

The variant has the eight subcircuits of the 1.8 V macro under the names
abeclamp33_coupling, abeclamp33_feedback, abeclamp33_diodes,
abeclamp33_level, abeclamp33_detector, abeclamp33_bigfet, abeclamp33_pad
and abeclamp33, with the same ports. Its parts are listed below.

========================  ====================================================
Part                      Device and size
========================  ====================================================
Rn                        res_high_po, 0.35 x 2.0 um, 2.2 kOhm at typical as
                          the power-on testbench reads it at 50 MHz
Ct                        MIM capacitor (cap_mim_m3_1), 50 x 50 um, about 5 pF
Mp                        pfet_g5v0d10v5, 200 / 0.5 um, 20 fingers
Mn                        nfet_g5v0d10v5, 20 / 0.5 um, 2 fingers
Rp                        res_high_po, 0.35 x 150 um, about 150 kOhm
Mi                        nfet_g5v0d10v5, 20 / 0.5 um, 4 fingers, gate on B
Ri                        res_high_po, 0.35 x 8 um, VDD to F
Cf                        MIM capacitor (cap_mim_m3_2), 50 x 50 um, F to A
D1 to D5                  one npn_05v5_W1p00L2p00 a stage, diode-connected
Q1 to Q6 (level path)     npn_05v5_W1p00L1p00, diode-connected, VDD to G
RL                        sixty res_high_po of 0.35 x 50 um in series, about
                          2.7 MOhm, G to VSS
Ml                        nfet_g5v0d10v5, 32 / 1 um, 8 fingers, gate on G
Ms                        pfet_g5v0d10v5, 32 / 0.5 um, 8 fingers, gate on B,
                          A to Ml
Mr                        nfet_g5v0d10v5, 2 / 1 um, 2 fingers, gate on B,
                          G to VSS
BigFET                    pfet_g5v0d10v5, 5000 / 0.5 um, ten rows of 100
                          fingers, three licon columns a strip
Pad diodes and Rsec       as the 1.8 V pad cell (section 2)
Msw                       pfet_g5v0d10v5, 4 / 0.5 um, gate on node A
BigFET straps             0.0817 Ohm (VDD side), 0.0753 Ohm (VSS side)
Pad diode contacts        0.542 Ohm on PAD
========================  ====================================================

The strap and contact loads are printed by the drawing scripts,
layout/abeclamp33_bigfet.tcl and layout/abeclamp33_pad.tcl, from their own
geometry at the kit's high figures (0.0596 and 0.0542 Ohm at typical), and
the top level carries the high figures at every corner. Both BigFET sides
together are 0.157 Ohm, within the 0.20 Ohm budget; the plan's estimate
with two licon columns was 0.208 Ohm. Every device is within its rating
in standby at 3.6 V: the g5v0d10v5 gates and drains hold 5.5 V and
10.5 V, the NPNs and the pad diodes are 5.5 V devices, and every device
with a terminal on VDD or A is one of these.

The level path follows the 1.8 V one (section 6.7) on devices rated for
the rail. Six junctions put the level inside its window of 4.0 V at ff,
85 C and 6.6 V at ss, -40 C; five would bring the hot level under 4.0 V
and seven the cold one over 6.6 V. At 85 C the stack already conducts at
3.6 V, so its load and Ml set the standby: RL is 2.7 MOhm rather than
the 1.8 V path's 1 MOhm, and Ml is 1 um long, because at 0.5 um its
drain-induced leakage, with G lifted by the stack, drew 781 nA (failure
note 2.9). Mr empties G while the latch holds, so that G is low when the
latch lets go after a glitch (failure note 2.10).

11.3 Operating conditions
-------------------------

The variant is rated for the conditions below. Every figure of section 11.4
is held at the five corners in the second table.

================================  =========  =========  ======
Condition                         Least      Greatest   Unit
================================  =========  =========  ======
Supply VDD                        3.0        3.6        V
Temperature                       -40        85         C
Domain capacitance on VDD         1 pF       1 nF       (section 11.10)
Supply ramp at power-on           2 ns       any        0 to 3.6 V
================================  =========  =========  ======

The sign-off corners are listed below. The fifth is the crossing of fast
transistors with high passives, which gives the slowest node A with the
strongest BigFET, and is held as a corner as in the 1.8 V macro.

============  =======  ======  ============  ===================
Corner        Process  VDD     Temperature   Resistors, MIM
============  =======  ======  ============  ===================
tt            tt       3.30 V  27 C          typical
ss_cold       ss       3.00 V  -40 C         high
ss_hot        ss       3.00 V  85 C          high
ff_hot        ff       3.60 V  85 C          low
ff_hot_phi    ff       3.60 V  85 C          high
============  =======  ======  ============  ===================

11.4 Electrical characteristics
-------------------------------

The table below lists every row of the variant's locked limits, the rows
that the design adds, and the model's rows. Figures are from ``signoff run
signoff/abeclamp33.toml`` at commit 4a59aa5, with the detector, the BigFET
and the pad cell extracted, which ends SIGNOFF PASS. The worst figure over
the five corners is given with its corner. The locked limits carry each
1.8 V row over at the ratio of the greatest supplies, rounded toward the
stricter side. The holding pulse is 18 V from 50 Ohm into 1 pF and 40 V
into 1 nF. It is 18 V into 1 pF, not 10 V, because the BigFET takes a 10 V
pulse's current on the coupled drive alone near 3.2 V at ss, -40 C, and the
rail then climbs to the holding voltage only as node A recovers.

.. list-table::
   :header-rows: 1
   :widths: 38 12 10 8 16 16

   * - Characteristic
     - Limit
     - Worst
     - Unit
     - Corner
     - View
   * - Rail at a 1 A, 100 ns TLP on VDD
     - at most 7.0
     - 5.781
     - V
     - ss_cold
     - extracted
   * - Rail at a 1 A TLP from PAD to VSS, typical
     - at most 7.0
     - 5.292
     - V
     - tt
     - extracted
   * - Rail at a 1 A TLP from PAD to VSS, every corner
     - at most 7.0
     - 5.780
     - V
     - ss_cold
     - extracted
   * - Holding voltage, ff, 85 C
     - at least 3.85
     - 4.401
     - V
     - ff_hot
     - extracted
   * - Holding voltage, 10 mismatch samples, ff, 85 C
     - at least 3.85
     - 4.379
     - V
     - ff_hot
     - extracted
   * - Clamp stays on: least current over mean, 10 to 95 ns
     - at least 0.5
     - 0.620
     - 
     - ss_cold, 1 nF
     - extracted
   * - Holding loop settled: rail peak to peak, 30 to 90 ns
     - at most 5
     - 3.92
     - %
     - ff_hot_phi, 1 nF
     - extracted
   * - Supply current from 100 ns after a 2 ns power-on to 3.6 V
     - at most 100
     - 38.6
     - uA
     - ff_hot_phi
     - extracted
   * - Supply current from 300 ns after a 50 ns glitch of 5.5 V above 3.6 V
     - at most 10
     - 2.51
     - uA
     - ff_hot_phi, 1 nF
     - extracted
   * - Standby current at 3.3 V, tt, 27 C
     - at most 200
     - 5.83
     - nA
     - tt
     - extracted
   * - Standby current at 3.6 V, ff, 85 C
     - at most 5000
     - 196
     - nA
     - ff_hot
     - extracted
   * - Model against transistors, rail at 1 A
     - at most 10
     - 1.73
     - %
     - ss_hot
     - model and extracted
   * - Rail at a 2 A TLP (stretch)
     - at most 7.8
     - 6.313
     - V
     - ss_hot
     - extracted
   * - Pad gate above the rail, 1 A from PAD (stretch)
     - at most 0.7
     - 0.315
     - V
     - ss_hot
     - extracted
   * - Rail within 1 % of the holding voltage, 18 V into 1 pF (own row)
     - at most 30
     - 28.9
     - ns
     - ss_cold
     - extracted
   * - Rail below the supply 30 ns after a 2 A, 10 ns pulse with 0.2 ns
       edges (own row)
     - at most 330
     - 104.9
     - mV
     - ff_hot_phi
     - extracted
   * - Model's fitted holding voltage, ff, 85 C (own row)
     - at least 3.85
     - 4.203
     - V
     - ff_hot
     - model
   * - Holding-loop phase margin, 1 pF, 1 nF and 10 nF (own row)
     - at least 45
     - 50.1
     - deg
     - ff_hot_phi, 10 nF
     - extracted
   * - Rail peak, first 10 ns of a 1 A TLP with 0.2 ns edges (own row)
     - at most 8.0
     - 6.333
     - V
     - ss_hot
     - extracted
   * - Rail peak, first 10 ns of a 2 A TLP with 0.2 ns edges (stretch)
     - none
     - 7.689
     - V
     - ss_hot
     - extracted
   * - Pad voltage, 1 A TLP from PAD to VSS (stretch)
     - none
     - 7.456
     - V
     - ss_cold
     - extracted
   * - Rail peak under a slow charge, 1 and 100 mV/ns (own row)
     - at most 7.0
     - 6.239
     - V
     - ss_cold, 10 nF, 1 mV/ns
     - extracted
   * - Rail peak under a slow charge, 10 mV/ns (own row)
     - at most 7.0
     - 6.585
     - V
     - ss_cold, 10 nF
     - extracted
   * - Level, ss, -40 C (own row)
     - at most 6.6
     - 6.258
     - V
     - ss_cold
     - extracted
   * - Level, ff, 85 C (own row)
     - at least 4.0
     - 4.689
     - V
     - ff_hot
     - extracted
   * - Level-held loop phase margin, 1 nF and 10 nF (own row)
     - at least 45
     - 62.5
     - deg
     - ss_cold, 1 nF
     - extracted
   * - Supply current from 3 us after a 5.4 V, 10 us over-voltage (own row)
     - at most 10
     - 0.202
     - uA
     - ff_hot
     - extracted
   * - Clamp current during the over-voltage (stretch)
     - none
     - 1181
     - mA
     - ff_hot_phi
     - extracted
   * - Energy into the BigFET during the over-voltage (stretch)
     - none
     - 57.0
     - uJ
     - ff_hot_phi
     - extracted
   * - Rail peak to peak on 10 nF, from the rail's reach (stretch)
     - at most 5
     - 9.80
     - %
     - ff_hot_phi, 10 nF, missed
     - extracted
   * - Clamp on ratio on 10 nF, from the rail's reach (stretch)
     - at least 0.8
     - 0.127
     - 
     - ss_cold, 10 nF, missed
     - extracted

The fast-edge peak is held to 8.0 V, the transient stress that the thick
gate oxide of the BigFET, Mn and the protected domain stands for a few
nanoseconds, as the 1.8 V macro holds its thin oxide to 5.0 V. The pad
voltage is printed without a limit. The pad-gate figure is with the gate
of a 10 / 0.5 um nfet_g5v0d10v5 on GATE, and grows with a heavier load on
GATE. At 1 A the rail alone is above the 5.5 V operating rating of the
pad's down diode, which then stands reverse biased at up to 7.5 V for the
pulse, below the kit model's breakdown of about 12.7 V. The two 10 nF rows
miss and stand on signoff/pending, which is why the variant is rated for
1 nF (section 11.10). The slow-charge and level rows and the over-voltage
are described in section 11.5.

Drawing the detector moved three rows. Its extraction puts about 0.45 pF
more on node A than the schematic, 0.24 pF to VSS and 0.18 pF to F, most
of it metal 4 counted against metal 3 and metal 5 across the two stacked
MIM capacitors, and the 1 pF holding climb at ss, -40 C went from 27.3 ns
on the schematic to 30.7 ns, over its 30 ns row. Rn at 2.0 um instead of
2.8 um brings it to 28.9 ns, and the holding loop's least margin rose
from 46.3 to 50.1 deg with it (runs at Rn of 2.8 um in a scratch copy,
failure note 2.12). The standby at 3.3 V, tt includes 3.3 nA of
ngspice's minimum conductance across the merged BigFET's 1000 fingers
(section 11.9).

Other figures from the same run are listed below.

================================================================  ==============  ======
Figure                                                            tt              Unit
================================================================  ==============  ======
Holding voltage, 1 pF (4.31 to 5.51 V over the corners)           4.929           V
Rail peak over the first 10 ns of the 1 A pulse (2 ns edges)      6.01            V
Rail peak over the first 10 ns, worst (ss_hot)                    6.25            V
Node A during the 1 A pulse (30 to 90 ns)                         1.70            V
Coupling gain at 50 MHz (0.370 to 0.420 over the corners)         0.410
Node A time constant, Rn times its capacitance (21.9 to 32.0 ns)  25.7            ns
Holding-loop crossover, 1 pF / 1 nF / 10 nF                       28 / 18 / 9.6   MHz
Holding-loop phase margin, 1 pF / 1 nF / 10 nF                    83 / 85 / 53    deg
Holding-loop gain at low frequency (9.6 to 12.6 dB)               11.3            dB
Clamp peak during the glitch, 1 pF / 1 nF                         822 / 858       mA
Clamp peak during the 2 ns power-on edge (204 to 250 mA)          209             mA
Power-on charge, first 100 ns of the edge (1.83 to 4.11 nC)       1.98            nC
Pad voltage at 1 A from PAD                                       6.85            V
================================================================  ==============  ======

The power-on edge to 3.6 V couples 60 % of itself into the BigFET's drive,
so the clamp draws about 0.2 A for a few nanoseconds and about 2 to 4 nC
in all. It never latches, because the rail stays below the holding
voltage.

11.5 Slow charges and over-voltage
----------------------------------

The edge trigger fires only while node A lags the rail, so a charge that
raises the rail more slowly than about 0.1 V/ns is not clamped by it, as
in the 1.8 V macro before its level path (failure note 1.26). The level
path starts the latch on amplitude alone. Its level, the rail at which
the clamp current first passes 10 mA on a 1 V/us ramp through 1 Ohm, is
4.69 V at ff, 85 C (at both passive corners) and 6.26 V at ss, -40 C
(``level`` testbench, the run of section 11.4). The level lies above the
holding voltage wherever both were run (ss_cold, ff_hot, ff_hot_phi and
every crossing), so a latch that it starts holds.

The slow-charge testbench charges the unpowered domain from 50 V through
the resistor that gives 1, 10 or 100 mV/ns on 1 nF or 10 nF, as in the
1.8 V macro (section 6.7). The table below gives the rail's peak over the
run, the least and the greatest over the five corners, from the same run.
The limit is 7.0 V, the variant's 1 A rail, because the same thick oxide
stands across it.

==========  ==========  ==================  ==================
Domain      Rate        Peak, least         Peak, greatest
==========  ==========  ==================  ==================
1 nF        1 mV/ns     4.605 V             6.190 V (ss_cold)
1 nF        10 mV/ns    5.070 V             6.529 V (ss_cold)
1 nF        100 mV/ns   4.301 V             5.562 V (ss_cold)
10 nF       1 mV/ns     4.673 V             6.239 V (ss_cold)
10 nF       10 mV/ns    5.139 V             6.585 V (ss_cold)
10 nF       100 mV/ns   5.095 V             6.067 V (ss_cold)
==========  ==========  ==================  ==================

At 100 mV/ns on 1 nF the peak is the lowest of the table: that rate is
near the 0.1 V/ns at which the edge trigger begins to act. At 10 mV/ns the rail overshoots the level by about 0.3 V while the latch
takes the charge over, and the 10 mV/ns cases are the ones that only the
level path clamps, which the planted fault level33_gate_grounded shows
(section 11.7).

The level-held loop, which the level path closes when a source too weak
to hold the latch is held at the level, was run by Tian's method with a
0.4 mA source (``level_loop_gain`` testbench) at every corner. Its phase
margin is 62.5 deg at worst (ss, -40 C, 1 nF) and 86 to 150 deg
elsewhere. At ff, 85 C its gain stays below 0 dB at every frequency
(-0.7 dB at low frequency), so the loop has no crossover and cannot reach
-1 at unity gain; the testbench prints 180 deg there. The loop comes
closest to -1 at ff, 85 C with high passives and 1 nF, where the least
return difference, min |1 + T|, is 0.48, which bounds the gain margin at
5.7 dB or more.

An over-voltage of 5.4 V (1.5 times the greatest supply) for 10 us
through 0.5 Ohm onto 3.6 V, with 1 nF on the domain, fires the level path
at every corner but ss, -40 C, where the level is above 5.4 V. The clamp
then carries 0.56 A at tt and 0.93 to 1.18 A at 85 C, and takes 28 to
57 uJ over the 10 us. 3 us after the supply is back at 3.6 V the supply
current is 0.20 uA at worst (ff, 85 C), so the clamp has released at
every corner (``overvoltage`` testbench). The heating of the BigFET over
those 10 us is not simulated.

11.6 Layout
-----------

The detector is drawn by layout/abeclamp33_detector.tcl. The BigFET and
the pad cell are drawn by layout/abeclamp33_bigfet.tcl and
layout/abeclamp33_pad.tcl, which set the variant's devices and sizes for
the drawing bodies that the 1.8 V cells share (layout/bigfet_array.tcl and
layout/pad_cell.tcl). The blocks are signed off by
signoff/abeclamp33_detector.toml, abeclamp33_bigfet.toml and
abeclamp33_pad.toml, each with its own locked limits. Areas are bounding
boxes, from signoff's area figure at commit 4a59aa5.

=====================  ===============  ==========  ===================================
Block                  Size (um)        Area (um2)  Sign-off
=====================  ===============  ==========  ===================================
abeclamp33_detector    143.4 x 57.4     8231        SIGNOFF PASS, holding voltage 4.40 V
abeclamp33_bigfet      187.0 x 76.2     14249       SIGNOFF PASS, rail at 1 A 5.78 V
abeclamp33_pad         84.4 x 58.6      4946        SIGNOFF OPEN on lvs (signoff/pending)
=====================  ===============  ==========  ===================================

.. image:: abeclamp33_detector.png

.. image:: abeclamp33_bigfet.png

.. image:: abeclamp33_pad.png

The detector follows the 1.8 V one: Cf (cap_mim_m3_2) lies exactly over
Ct (cap_mim_m3_1), with node A on the metal 4 between them, because the
kit forbids Cf's plate edge to cross Ct's top-plate contacts and the two
are the same size. Rp, Ri and Rn and the level path lie under them, and
the trunks and the five-stage string to their right, with Mp, Mn and Mi
above and below the string. Every thick-oxide device has a dummy finger at
each end tied to its source and its own guard ring. The level path's RL
is sixty 50 um segments jumpered in series on metal 1, which reach out
left of the capacitors, the six NPNs stand in two columns of three, Ml and
Ms sit side by side under them, and Mr above them; Mr's source drops on
metal 3 to Ct's bottom plate. The BigFET has ten rows of 100 fingers of
pfet_g5v0d10v5 with the drains inside, three licon columns on every inner
strip, metal 2 and 3 straps over the rows, an n-tap stripe between rows,
a p+ ring on VSS and metal 4 and 5 buses at both ends, and its script
prints each side's contact, via and strap resistance. The pad cell is the
1.8 V cell with Msw as a pfet_g5v0d10v5, whose n-well carries the
thick-oxide marker 2.84 um from the low-voltage n-well around it. Its
lvs item is open for the same reason as the 1.8 V pad cell's: read back
flattened from the GDS, Magic leaves the native-threshold diodes'
cathodes open (14 nets, 9 cathodes), while ``make pad-lvs`` reads both
pad cells back with their hierarchy and netgen matches each uniquely.

11.7 Planted faults
-------------------

Five planted faults of the variant are caught in every sign-off run, as
listed below. The four of signoff/abeclamp33.toml are patches to the
detector's layout script, redrawn by signoff in a copy of the project,
because the detector is simulated from its extraction, and a patch to its
schematic would change nothing that is simulated. Each block's own
configuration holds one more.

.. list-table::
   :header-rows: 1
   :widths: 24 44 32

   * - Fault
     - Slip
     - Caught by
   * - rn33_tenfold
     - Rn drawn 29 um long instead of 2.0 um, about ten times its
       resistance
     - poweron_current, 19 to 81 mA over the corners
   * - diode33_dropped
     - the lead to B drawn from the fourth stage's emitter, which shorts
       the fifth stage
     - holding_voltage, 3.81 V at ff_hot
   * - diode33_dropped_model
     - the same slip
     - model_holding_voltage, the model's V_h 3.60 V at ff_hot
   * - level33_gate_grounded
     - node G's lead drawn from the level path's load across every
       segment's end, so Ml's gate sits on VSS
     - slow_charge_peak_10, 12.2 to 17.6 V at 10 mV/ns
   * - mn33_gate_open
     - the stubs from Mn's gate bars to the B trunk left out
     - lvs of abeclamp33_detector
   * - pad33_column_well_spacing
     - the column of the secondary down diode and Msw drawn 1 um closer
       to the secondary up diode, 1.84 um between their n-wells of two
       oxides against 2.0 um
     - drc of abeclamp33_pad

With a stage left out the clamp already conducts at 3.6 V, ff, 85 C, so
the model fit takes its coupling step from below the fitted holding
voltage (section 11.8).

11.8 Behavioural model
----------------------

The model of section 7 is fitted to the variant by the same command
testbench (``python3 models/model_check.py abeclamp33``), on its drawn
blocks, at each corner. Its coupling step starts at the corner supply or
0.5 V below the fitted holding voltage, whichever is lower, so that a
clamp that conducts at its own supply still has a resting state to step
from. The fitted parameters from the run of section 11.4 are listed below.

=============  =====  ======  ======  ======  ======  =======  ======  =======  ======  ======  ======
Corner         G      τ (ns)  C_in    Leak    V_h     R_on     V_fet   R_fet    Rail,   Rail,   Error
                              (pF)    (nA)    (V)     (Ohm)    (V)     (Ohm)    trans.  model   (%)
=============  =====  ======  ======  ======  ======  =======  ======  =======  ======  ======  ======
tt             0.430  32.5    8.23    6.54    4.778   0.545    4.165   0.892    5.293   5.343   0.95
ss_cold        0.435  38.0    8.59    4.67    5.391   0.407    5.450   0.334    5.780   5.836   0.97
ss_hot         0.403  37.7    8.34    24.2    4.334   0.689    2.928   1.692    4.971   5.057   1.73
ff_hot         0.441  28.1    7.95    196.5   4.203   0.694    2.994   1.482    4.843   4.923   1.66
ff_hot_phi     0.402  40.5    8.01    147.9   4.133   0.624    2.760   1.560    4.711   4.782   1.51
=============  =====  ======  ======  ======  ======  =======  ======  =======  ======  ======  ======

The model's rail is within 1.8 % of the transistors' at every corner, and
within 1.9 % at the crossings (runs/crossings33.txt). The fitted input
capacitance rose from about 3.5 to 4.1 pF on the schematic to 8.0 to
8.6 pF with the detector and BigFET extracted, and the leak at 85 C now
holds the level path's standby current.

11.9 Curves and the kit's 3.3 V clamp
-------------------------------------

The TLP I-V curve below is from ``make tlp-iv VARIANT=abeclamp33``
(runs/tlp_iv33.txt, commit 8ec1b56), with the detector, the BigFET
and the pad cell extracted. Each point is a 100 ns TLP with 2 ns edges from
50 Ohm, its current set in two passes. The rail follows the holding line
from 4.25 to 4.82 V at 0.1 A to 4.84 to 5.29 V at 1 A and reaches 5.95
to 6.31 V at 2 A, under the 7.8 V stretch limit. The peak over the first 10 ns
is 7.6 V at worst at 2 A (ss_hot).

.. image:: tlp_iv33.png

The standby current against temperature below is from ``make standby-temp
VARIANT=abeclamp33`` (runs/standby_temp33.txt, commit 8ec1b56), on
the extracted blocks and on the schematic. On the extracted blocks it
rises from 4.3 nA at -40 C to 5.8 nA at tt and 196 nA at ff, 3.6 V, at
85 C, of which 3.3 to 3.6 nA is ngspice's minimum conductance across the
merged BigFET's 1000 fingers; the schematic gives 0.6 nA at -40 C and
191 nA at 85 C, ff. Before the level path the schematic drew 11.2 nA
there (the record of commit bfb43f9), so at 85 C the level path carries
most of the standby current.

.. image:: standby_temp33.png

The kit's 3.3 V RC-triggered clamp, sky130_fd_io__top_hvclamp, was run on
the same stimuli by ``make kit-comparison VARIANT=abeclamp33``
(runs/kit_clamp_comparison33.txt, commit 8ec1b56) at the five
corners, instantiated from the kit's own netlist. abeclamp33 runs on its
extracted blocks, the kit clamp alone on its schematic. The table below
gives the range of each figure over the five corners.

.. list-table::
   :header-rows: 1
   :widths: 40 18 18 24

   * - Figure
     - abeclamp33
     - kit clamp
     - Limit
   * - Standby current, tt, 3.3 V
     - 5.83 nA
     - 1.85 nA
     - 200 nA, both met
   * - Standby current, ff, 3.6 V, 85 C
     - 196 nA
     - 80.8 nA
     - 5 uA, both met
   * - Supply current from 100 ns after a 2 ns power-on to 3.6 V
     - 17.3 to 38.6 uA
     - 613 to 712 mA
     - 100 uA, kit missed at every corner
   * - Clamp peak during the power-on edge
     - 204 to 250 mA
     - 614 to 712 mA
     -
   * - Supply current from 300 ns after the glitch, 1 pF and 1 nF
     - 0.45 to 2.51 uA
     - 0.05 to 0.17 uA
     - 10 uA, both met
   * - Rail at 1 A, mean of 30 to 90 ns
     - 4.71 to 5.78 V
     - 3.57 to 4.10 V
     - 7.0 V, both met
   * - Rail peak, 0 to 10 ns of the 1 A pulse
     - 5.87 to 6.25 V
     - 3.63 to 4.17 V
     -
   * - Area
     - 27427 um2 (8231 + 14249 + 4946)
     - 15000 um2
     -

.. image:: kit_clamp_comparison33.png

As at 1.8 V, the kit's clamp is fired by its RC timer on any fast edge, so
a 2 ns power-on edge to 3.6 V leaves it drawing over 0.6 A a hundred
nanoseconds later. abeclamp33 draws about 0.2 A for a few nanoseconds and
never latches. The kit's clamp holds the rail 0.8 to 2.2 V lower at 1 A,
part of which is the 0.157 Ohm of straps that abeclamp33 carries and the
kit's netlist leaves out, leaks 0.3 to 0.7 times as much, and takes about
half the area of abeclamp33's three blocks.

11.10 Application notes and limits
----------------------------------

- The variant is rated for 1 nF of decoupling on the domain, where the
  locked holding rows hold. With 10 nF the 40 V holding pulse from 50 Ohm
  reaches the 4.6 to 5.7 V holding voltage only after 54 to 69 ns, and the
  clamp takes it over late (on ratio 0.13 to 0.20, ripple 4.9 to 9.8 %,
  and 24 % at ss, -40 C with low passives). The holding loop itself keeps
  a phase margin of 50.1 deg or more at 10 nF at every corner and
  crossing. The level path does not shorten that take-over.
- Every row of the variant but one is met at the crossings of its ranges
  (ss at -40 C with passives low, ff at 85 C at 3.0 V and with passives
  high, sf and fs at both temperatures), run by ``make crossings
  VARIANT=abeclamp33`` on the schematic and on the extracted blocks
  (runs/crossings33.txt, commit 4a59aa5). The 1 pF holding climb reaches
  31.6 ns at sf, -40 C on the extracted blocks, against 30 ns, and 28.0 ns
  at worst on the schematic; it stands on signoff/pending with its
  attempts (runs/holding_climb33_attempts.txt). The slow-charge rail is
  6.57 V at worst there (ss_cold_plo, 10 nF at 10 mV/ns), the level 4.69 to
  6.27 V, the level-held loop's margin 59.0 deg at worst and the 1 nF on
  ratio 0.55 (ss_cold_plo).
- The clamp stays off on a supply edge as long as the rail stays below the
  holding voltage, 4.31 V at worst (ff, 85 C, passives high, 1 pF), and a
  slow rise stays unclamped below the level, 4.69 V at worst. A
  regulator's overshoot on the domain must stay below about 4.3 V. An
  over-voltage above the level, such as 5.4 V for 10 us, is clamped at
  up to 1.2 A and released once the supply is back (section 11.5); the
  supply must carry that current for as long as it lasts.
- The level path draws the standby at 85 C: 196 nA at 3.6 V, ff, inside
  the 5 uA row and above the 100 nA aim (signoff/pending,
  runs/abeclamp33_level_sizing.txt).
- Node A carries the pad cell's Msw and nothing else. Any load added on A
  slows the 1 pF holding climb by about 5 ns a picofarad at ss, -40 C
  (failure note 2.12), so no allowance is stated yet.
- Under a 1 A pad zap the pad reaches 6.1 to 7.6 V, above the 5.5 V
  operating rating of the down diode for the length of the pulse.
