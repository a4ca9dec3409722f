.. ==============================================================================
.. failures.rst  Design failures met on abeclamp, with cause and fix
.. ==============================================================================

=========================
abeclamp design failures
=========================

1 Failures
==========

Each note gives what was seen, its cause and the fix. Figures in sections
1.1 to 1.7 are from the schematic, run with ``signoff sim`` at the corner
named. Later notes say whether a figure comes from the schematic or from the
extracted detector and BigFET.

1.1 Pad-cell diodes stop ngspice on a falling edge
--------------------------------------------------

The first tlp_1a run stopped with "timestep too small" on the falling edge
of the pulse, at a pad node. The kit's diode models take area in um2, but
their series resistance is written as 600e-12 Ohm divided by that area, a
few picoohm, which adds a nearly shorted internal node. Every kit diode in
the pad cell is now given ``rs_int=0``, as the kit's own ESD diode wrapper
does, and that run then finished. The same stop came back on the glitch
bench with ``rs_int=0`` in place, for the cause in section 1.2, which may
have played a part here too.

1.2 n+/p-well diode stops ngspice at 0.1 V forward
--------------------------------------------------

The glitch bench stopped with "timestep too small" at every corner when the
falling rail pulled the pad-cell gate node to about -0.1 V through the up
diode's capacitance. The kit's pw2nd_05v5 model has a sidewall built-in
potential of 0.2 V, and ngspice 45 puts a step in the sidewall charge at
half of it. Raising only that potential in a scratch copy of the model let
the run finish, and none of the simulator options tried (gear integration,
tolerances, gmin, rshunt) did. The secondary down diode is
now the kit's native-threshold n+ diode (pw2nd_05v5_nvt), whose step is at
0.5 V, as a small 4.5 um square. The primary down diode stays pw2nd_05v5.
Every testbench ran through with it, until the fast_edge bench (a 2 A pulse
with 0.2 ns edges on a powered rail, PAD at VSS through 1 kOhm) pulled the
pad itself to -0.1 V through the primary up diode and stopped at 15.3 ns
at tt. The primary down diode is now pw2nd_05v5_nvt as well, at 400 um2 so
that it still drops only 1.15 V at 1 A (1.17 V at ss_cold, against 0.94 and
0.99 V for the 200 um2 pw2nd_05v5 it replaces). fast_edge now runs in about
1.5 s at every corner. The price is about a third more pad capacitance
(0.33 pF for the down diode at 0.9 V, typical). The model gives the primary
diodes no series resistance, so the pad voltage under a zap is somewhat
understated.

1.3 Clamp misses the glitch at coupling gain 0.64
-------------------------------------------------

With Ct of 2 pF (coupling gain 0.64) and a 20 um sense PMOS, the 3.0 V,
5 ns glitch left node A only 0.9 V below VDD. B rose to 0.6 V and fell back,
and the clamp peaked at 18 mA at tt and 12 mA at ss_cold, so the release
was never exercised. Mp was widened to 120 um, so it drives the string at
barely 1 V of source-gate voltage, and Ct was raised (section 1.4).

1.4 Holding loop rings with a 1 nF domain
-----------------------------------------

With Rn at 8.7 kOhm, the 40 V holding pulse into 1 nF overshot to 4.2 V,
the latch pulled A to 0 V, and the BigFET discharged the domain to 1.9 V,
below the holding voltage. Node A then followed the falling rail through the
BigFET's gate-to-well capacitance and recovered only through Rn, so the rail
took until 44 ns to settle and ripple_pct read 27 % at tt (limit 5 %).
Rn was cut to about 4.9 kOhm and Ct raised to 5.4 pF, so A recovers faster
and follows less of the rail. ripple_pct is now 3.4 % at worst (ff, 85 C).
The coupling gain fell to 0.39 to 0.45, and a 2 ns power-on edge now draws
a 14 to 46 mA peak through the BigFET for a few ns, with B staying near
0.2 V, so the latch does not engage.

1.5 A two-diode string passed the holding-voltage floor
-------------------------------------------------------

With Rp at 20 kOhm and 1 x 1 um NPNs, the string carried about 36 uA and
each diode dropped 0.72 V at ff, 85 C. A string with one diode left out then
still held 2.20 V, above the 2.1 V floor, so that slip would have gone
unseen. Rp was raised to about 95 kOhm, Mn to 30 um and the NPNs to 1 x 2 um.
The holding voltage fell from 2.90 V to 2.70 V at ff, 85 C, which also lowers
the rail at 1 A, and the two-diode string now holds 2.06 V. Mn wider than
30 um lowered it further, but made the 1 nF holding loop ring above 5 %.

1.6 Scratch runs differ from signoff runs
-----------------------------------------

Sizing sweeps run with plain ``ngspice -b`` on copies of the sign-off decks
gave a holding voltage 30 mV lower than ``signoff sim`` for the same
netlist, because the sign-off runs use ngspice's HSPICE compatibility mode
(``ngbehavior=hsa``). Scratch copies now carry a .spiceinit with that
setting, and every figure in the documents comes from ``signoff`` itself.

1.7 Pad gate 0.7 V above the rail is out of reach at -40 C
----------------------------------------------------------

The stretch row on the pad-cell gate is met at tt, ss_hot and ff_hot and
missed at ss_cold (0.874 V). The gate peaks on the falling edge of the zap,
when the clamp pulls VDD down faster than the gate discharges, so the figure
is set by the secondary up diode at tens of uA. Three sizing attempts,
recorded under runs/, reached 0.830 V at best, and each doubling of the
diode's perimeter takes only about 21 mV off. That analysis covered
junctions only. A fourth attempt (runs/pad_gate_overshoot_attempt4.txt)
added a 4/0.25 um pfet_01v8 from the gate to VDD whose gate is node A, off
in standby and on while the clamp holds A low. It is not limited by a
forward drop, and the row is now met at every corner and crossing (0.19 V at
ss_cold). Leakage, glitch and power-on figures rose by under 2 %, because
its gate loads node A and its drain junction adds one gmin.

1.8 Fast falling rail leaves the BigFET on
------------------------------------------

On the fast_edge bench the 0.2 ns falling edge couples node A below VSS
(-0.39 V at ff_hot in a scratch copy of the bench), so the BigFET keeps conducting after the latch has
released and draws from the supply until A recovers through Rn. With Rn at
4.9 kOhm the rail was still 206 mV (schematic) and 196 mV (extracted
detector and BigFET) below the supply 30 ns after the edge at the ff, 85 C,
passives-high crossing, against 180 mV, and for a few
nanoseconds it dipped to 1.40 V at ff_hot. The cut of Rn in section 1.9
brought the 30 ns figure to 139 mV at that crossing (extracted detector and
BigFET), but the dip is still 1.41 V at ff_hot and 1.38 V at ss_hot. The dip itself is kept as a figure of the bench and an application
note, because only a slower node A would remove it.

1.9 Holding loop settles slowly on the extracted core
-----------------------------------------------------

With the detector and BigFET extracted, ripple_pct with a 1 nF domain rose
from 3.4 % to 4.2 % at ff_hot and to 5.9 % at the ff, 85 C, passives-high
crossing, against 5 %. The rail is not ringing. The initial overshoot pulls
A to 0 V, the BigFET discharges the domain below the holding voltage, and
A then recovers through Rn with about 66 ns at high resistance, so the
recovery overshoot falls inside the 30 to 90 ns window. The extracted
wiring adds about 0.5 pF to node A. Rn was cut from 4 um to 2.75 um of
res_high_po (4.9 to 3.7 kOhm at typical), which brings node A within the
planned 50 ns at every corner. In a sweep of Rn's length over the four
corners and seven crossings (scratch copies of the extracted tlp_hold runs,
1 nF), the worst ripple was 4.22 % at 2.5 um, 4.15 % at 2.75 um, 4.60 % at
3 um and 5.93 % at 4 um. The crossing is now a fifth corner of the
sign-off configuration.

Lower Rn needs more current from Mn to hold A, so the holding voltage rose
by about 25 mV (2.722 V at ff_hot, extracted, in the run named in the
README's results table). In the faults check of that run the dropped-diode
fault gives 2.083 V, so the holding-voltage floor catches it by 17 mV instead of
43 mV.

1.10 Standby current of the merged BigFET
-----------------------------------------

The standby current at tt rose from 0.094 nA on the schematic to 1.9 nA on
the extracted BigFET. ngspice puts its minimum conductance (1 pS) across
each junction of each device, and the merged extraction is one finger
repeated with m=1000, so 1000 such conductances at 1.8 V add about 1.8 nA.
The schematic's ten rows add it only ten times. Scratch runs of ten rows of
m=100 gave the same figure as the extraction. It is a floor of the
simulator, not a leak of the device, and both leakage rows keep a wide
margin, so nothing was changed.

1.11 Junction perimeters left out the gate edges
------------------------------------------------

The hand-written pd and ps of every MOS device left out the gate edges,
while the kit's models take perimeters with the gate edges included
(permod = 1) and subtract them, so the schematic's sidewall junctions came
out as zero. Every pd and ps now includes them. The effect on the figures
was about 0.1 % of the standby current.

1.12 Detector layout
--------------------

The kit's MIM generator clamps a plate to 30 um a side unless its size
limits are given, so the script passes them for the single 52 um plate.
Below L = 0.26 um the MOS generator contacts each gate on its own,
alternately at the top and the bottom, and leaves them apart, so the script
draws a metal 1 bar over each row of gate contacts. A cell placed with a
rotation of 180 degrees is referenced at its corner before rotation, which
first put the MIM off the block. Labels became ports only with
``port make`` right after each label.

1.13 BigFET layout
------------------

The first drawing failed li.5 at the tap ring corners, where the contacts
were painted side by side and the local interconnect was no wider than a
contact, and m3.4 at the stacks from the ring to the buses, where metal 3
was only as wide as the vias. Both were mended by painting the whole ring
width and the whole crossing first. The kit's generator puts a drain on
strip 0, so the 51 even strips are taken as the source side to keep the
drains inside.

1.14 Contact and strap resistance over its budget
-------------------------------------------------

The BigFET's script computes 0.108 Ohm on the VDD side and 0.105 Ohm on the
VSS side at typical, and 0.156 and 0.152 Ohm at the kit's high figures,
against a budget of 0.15 Ohm for both sides together. The licons are three
quarters of it: a 0.29 um strip holds one column of 14 licons, so each side
has about 7,000 at 585 Ohm (840 Ohm high). The top level carries the high
figures at every corner, because the rows that bind are worst at the slow
corners, which run with high resistance. Every binding row is met (rail at
1 A 3.49 V at worst), but the 2 A stretch row rose from 4.13 V to 4.46 V at
ss_hot and misses at the sf, 85 C crossing (4.52 V against 4.5 V). Two
licon columns a strip would halve the licons' share and lengthen each row by
about 60 %.

Fix: the inner strips were widened to 0.62 um with two licon columns, two
mcon columns and two via1 columns, so each side has 14,000 licons. The
script now prints 0.0979 and 0.0912 Ohm at the kit's high figures (0.0695
and 0.0639 Ohm at typical), 0.189 Ohm for both sides, and the BigFET grew
from 95.0 x 73.0 um to 128.0 x 73.0 um. The 2 A stretch row at the sf,
85 C crossing fell from 4.52 V to 4.28 V (extracted, scratch run of tlp_2a
at that crossing).


1.15 Rail peak above 5.0 V at 2 A
---------------------------------

``make tlp-iv`` (runs/tlp_iv.txt, commit 824e4b7, extracted detector and
BigFET) gives a rail peak over the first 10 ns of 5.02 V at 2 A at tt and
4.99 V at 1.8 A at ss_hot (5.37 V at 2 A), against the plan's budget of
5.0 V for thin oxide. At 1 A the peak is 4.19 V at worst (ss_cold). The
peak comes in the first few nanoseconds, before Mn has pulled node A down,
while the BigFET is driven only by the part of the edge that is not coupled
onto its gate (about 57 % of it). No fix has been made: a larger BigFET or a
lower coupling gain would lower the peak, and the gain was lowered to 0.43
once already for the glitch and the 1 nF holding loop (note 1.3). The
datasheet rates the macro at 1 A and states the 2 A peak.

1.16 Holding loop rings above 1.5 nF
------------------------------------

``make cdomain-sweep`` (runs/cdomain_sweep.txt, commit 824e4b7, extracted
detector and BigFET), with its windows counted from the time the rail
first reaches the holding voltage, gives a rail ripple of 6.3 % at tt and
5.7 % at ff_hot_phi with 2 nF on the domain, and 14 to 17 % at 5 and 10 nF,
against 2.3 % and 2.0 % at 1 nF. The ringing starts well after the rail has
reached the holding voltage, so it is the holding loop's and not the
testbench's. Its margin against the domain capacitance has not been
analysed beyond the sweep. The specification holds the loop at 1 pF and
1 nF, where it settles, and the datasheet gives 1 nF as the decoupling that
keeps the loop settled.

Fix: the holding loop was measured by a loop-gain testbench and damped by a
proportional path beside Mn (note 1.18).

1.17 Layout script drew over its old cells
-------------------------------------------

Rerunning the BigFET's script with wider strips gave 2138 DRC errors and
VDD shorted to VSS. Magic had loaded the row and array cells that the last
run had left in build/layout, and the generator drew the new array over
them. Until then every rerun had drawn the same geometry, so nothing showed.
The script now deletes its cells before it draws them.

1.18 Holding loop phase margin of 18 deg with 10 nF
---------------------------------------------------

The loop-gain testbench (benches/loop_gain.sp, Tian's method with the loop
opened at the detector's supply, latched at 0.74 A) gave a phase margin of
17.6 to 20.9 deg at 10 nF and 28 to 37 deg at 1 nF on the schematic of the
landed detector, with crossovers near 27 and 80 MHz. The loop integrates at
node A (Rn against about 11 pF) with a low-frequency gain of about 12, so
above the pole of node A the clamp's output impedance rises with frequency
like an inductance. With 10 nF the rail's own pole falls onto node A's and
the two form a lightly damped pair near 25 MHz, which is the ringing of note
1.16. Cutting the loop gain with a narrower Mn, or the coupling gain with a
larger Ct, raises the margin but slows the clamp's turn-on, so the 10 nF
rail overshoots and settles late instead (runs/heavy_domain_on_attempt1.txt
and attempt2.txt). The fix is a proportional path: Mi inverts node B into F
and Cf couples F into node A, so at high frequency the BigFET's gate moves
against the rail in proportion and no longer only through Mn's integration
into node A. With Mn at 10 um, Ct 6.3 pF, Rn 3.3 kOhm and Rp 47 kOhm, the
margin is 51.6 deg at worst and the 10 nF ripple 4.6 % (extracted, in the
run named in the README's results table).

1.19 Low coupling gain stalls a 1 pF holding pulse
--------------------------------------------------

With Ct at 12.2 pF (coupling gain about 0.23) the 10 V holding pulse on
1 pF rippled by 12.7 % at ss_cold on the schematic, against the locked 5 %.
Before the latch acts only the uncoupled part of the rail drives the
BigFET, so the BigFET takes the 0.13 A on offer at about 2.1 V, and the rail
then climbs to the holding voltage only as node A recovers through Rn,
which takes about 35 ns. The coupling gain was kept near 0.4 (Ct 6.3 pF),
where the stall lies close enough to the holding voltage.

1.20 One NPN left out no longer lowers the holding voltage
-----------------------------------------------------------

With two NPNs a stage, one NPN left out of the drawn string moves the
holding voltage by about 20 mV, and even a whole stage bypassed leaves
2.20 V at ff_hot on the schematic, above the 2.1 V floor, so the
dropped-diode fault was no longer caught. The string is not weakened for
the sake of the fault. The planted fault is now a wiring slip that the
string can show: node B's trunk tapped at the first stage's output, which
bypasses two stages and gives 1.59 V on the transistors and a fitted 1.41 V
on the model at ff_hot.

1.21 On ratio at 10 nF below 0.8
--------------------------------

The project's own row heavy_domain_on asks that 10 ns after the rail
reaches 90 % of the holding voltage on a 10 nF domain, the clamp carries at
least 0.8 of its mean current. The design reaches 0.48 to 0.61 extracted
(0.54 to 0.68 on the schematic). The rail still needs about 4 ns to climb
the last 10 % at 0.08 V/ns, and the clamp then takes 6 to 8 ns to carry
most of the 0.74 A. A stronger proportional path turns on faster, but it
reached 0.77 only with the phase margin down to 45 deg and the 1 pF holding
pulse near its 5 % limit (runs/heavy_domain_on_attempt3.txt). The row stays
on signoff/pending with its best figure.


1.22 Stacked MIMs short node A
------------------------------

Stacking Cf (cap_mim_m3_2) over Ct (cap_mim_m3_1) puts Cf's bottom plate on
the metal 4 that also carries the kit generator's contact strip of Ct's
bottom plate, which would short node A to VSS, and the generator draws that
strip in every case. Magic's full rules also flag a second MIM plate that
covers only part of the first one's top-plate contacts. Ct is drawn with
its strip moved 0.8 um further out, Cf's metal 4 keeps 1.2 um clear of it,
and Cf's plate covers all of Ct's contacts.

1.23 Pad cell read back from GDS
--------------------------------

Read back from the GDS, which is how signoff's lvs extracts a drawn cell,
Magic leaves the cathodes of the nine native-threshold diodes of the pad
cell on nets of their own (14 nets against 5). The metal is complete in the
GDS, as a KLayout check of the shapes showed, and Magic's extraction of the
same cell from its own database connects every cathode. A comb-shaped down
diode of the same area came out open as well. The script's own extraction,
which gives every diode rs_int=0 and scales the diode area and perimeter
that ext2spice writes in the wrong units for ngspice, is what signoff
simulates, and pex matches it to the schematic. lvs stays open on
signoff/pending. An open anode contact planted in the cell made pex and the
pad rows report an error rather than a failure, so the cell's planted fault
is a via spacing slip judged by drc.

1.24 Pad zap too slow without rs_int
------------------------------------

Extracted without rs_int=0, the pad cell's diodes made pad_zap run for more
than 23 CPU minutes at every corner, for the cause of note 1.1. The script
writes rs_int=0 on every extracted diode, as the schematic does.

1.25 Pad voltage over 5.5 V with the damped detector
----------------------------------------------------

With four up-diode stripes (0.81 Ohm of anode and cathode contacts at the
kit's high figures) the pad reached 5.45 V at ss_cold, and 5.58 V once the
damped detector raised the rail at 1 A by 0.13 V, against the down diode's
5.5 V rating (pad_voltage). Six stripes bring the contacts to 0.54 Ohm and
the pad to 5.30 V (extracted, in the run named in the README's results
table).

1.26 Slow charges were never clamped below 85 C
------------------------------------------------

The first slow-charge testbench run on the landed macro (schematic of
commit ad82aa9, 50 V behind a resistor into 1 nF and 10 nF) left the rail
at 7.3 V at 1 mV/ns and near 20 V at 10 mV/ns at tt and ss, -40 C. Only
0.1 V/ns was clamped, at 3.2 to 3.9 V. The edge trigger needs node A to lag
the rail by a PMOS threshold, about Rn times A's capacitance times the
rate, and above the holding voltage the off state is stable. The level
path of note 1.27 starts the latch on amplitude alone.

1.27 Level path above 4.1 V at ss, -40 C
-----------------------------------------

The first level path, four 1 x 1 um NPNs into 600 kOhm driving a 4 um
nfet_01v8 on A, fired at 4.40 V at ss, -40 C and 3.31 V at ff, 85 C
(schematic, 1 V/us ramp). The stack's four junctions span about 1 V over
temperature, so the cold level could only come down through the pull-down's
gate voltage. A low-threshold pull-down of 32 um and a load of 1 MOhm bring
it to 4.05 V at ss, -40 C, with 2.95 V at ff, 85 C, still above the
holding voltage there.

1.28 The level path cost the holding loop 9 deg at 85 C
-------------------------------------------------------

With the level path in place the holding loop's phase margin at 10 nF fell
from 52.4 to 43.2 deg at ff, 85 C (schematic), under the 45 deg row. The
latched rail there, 2.96 V at 0.74 A, is right at the level, so the level
path conducted and added a path with a slow pole (1 MOhm into the
pull-down's gate) to the loop. A series device Ms gated by F opened the
path once Mi pulled F low, and the margin came back to 52.4 deg. Once Mc
held F near VDD (note 1.29), that nfet no longer opened, and the extracted
core missed heavy_domain_settled at ff, 85 C (5.5 %). Ms is now a pfet
gated by B, which conducts while B sits at VSS and opens once the latch
holds, because A then sits within a threshold of B.

1.29 A 10 nF domain at -40 C with low passives rang
---------------------------------------------------

At ss, -40 C with low passives and fs, -40 C, the 40 V holding pulse into
10 nF rises at about 0.07 V/ns, too slowly for the edge trigger there. The
level path fires the latch at about 4.3 V, 0.75 V above the holding
voltage. B swings to 1.7 V, Mi pulls F down by 3.6 V, Cf kicks node A to
0.5 V and the BigFET dumps 1.7 A, so the rail falls 0.3 V below the
holding voltage before it settles (11.7 % and 11.1 % ripple, schematic).
Four recorded attempts (runs/heavy_domain_cold_attempt1.txt to
attempt4.txt) tried degenerating Mi, clamping F with a diode-connected
PMOS, limiting Mn's pull or B's swing, and gating the level path by B. The
F clamp Mc (4 um), which keeps Mi in saturation while latched, and the
B-gated pfet Ms of note 1.28 are kept together: the ripple at the two
crossings is 4.5 % and 3.5 % on the extracted core. The on ratio there
stays near 0, because the latch fires from the level about 15 ns after the
rail's reach, and stays on signoff/pending.

1.30 Node A settles more slowly after a glitch
----------------------------------------------

With Mc and the level path drawn, the supply current 300 ns after the
glitch rose from 1.8 uA to 7.2 uA at ff, 85 C with high passives and 1 nF
(extracted), and to 10.1 uA at 5 nF in the domain sweep, where no row
holds it. The BigFET carries under 0.7 uA of it. The rest is node A coming
back to VDD through Rn after the latch releases, which lifts F above VDD
through Cf, and both settle over about a microsecond (7.2 uA at 555 ns,
0.5 uA at 1 us). On the schematic the same case gives 2.2 uA, so the
extracted wiring on A and F slows it. The glitch row is met with 7.4 uA at
worst over the corners and crossings, against 10 uA. No fix was tried.

1.31 The level-held loop has 35 deg of margin at 1 nF
-----------------------------------------------------

The level path closes a loop of its own when a source too weak to hold the
latch is held at the level: the stack and its load drive G, Ml pulls A,
and the BigFET carries the source. Run by Tian's method at the level-held
point with 1 mA (``level_loop_gain`` testbench), the extracted macro gives
34.7 deg at ff, 85 C with 1 nF and 87.6 deg with 10 nF, against 45 deg;
at ff, 85 C with high passives the phase has passed -180 deg (-22.6 deg),
and a 10 % current step there relaxes the rail through the latch, so that
1 mA point is not held at all. G's pole and A's pole lie within a decade.
A capacitor on G cost margin (18 and 28 deg), and a lighter load or a
smaller Ml gained 11 to 20 deg at ff, 85 C but lifted the level at -40 C
toward its 4.1 V row and did nothing at high passives, where the latch's
own feedback has begun (runs/level_loop_attempts.txt, three attempts).
The landed form stays, and the row stands on signoff/pending.

2 Failures of the 3.3 V variant
===============================

The figures of these notes are from the variant's schematic, run with
``signoff sim signoff/abeclamp33.toml`` at the four sign-off corners, or
at the crossings where a note says so, with the sizes of that step.

2.1 Rn drawn for 5.2 kOhm came out at 3.3 kOhm
----------------------------------------------

The first cut sized Rn by the 1.8 V coupling's comment, 3.3 kOhm for
2.46 um, and drew 4.4 um for the plan's 5.2 kOhm. The poweron testbench
measured 3.34 kOhm at tt, because the 1.8 V figure was not the one that
its own poweron run measures (2.47 kOhm). The res_high_po of 0.35 um width
measured about 1.6 kOhm plus 0.35 kOhm a micrometre. Rn is now sized from
the measured rn_kohm.

2.2 Rn at the planned 5.2 kOhm cut the phase margin to 31 deg
-------------------------------------------------------------

With Rn at 8.5 um (4.6 kOhm at tt, node A at about 37 ns) the holding
loop's low-frequency gain rose from 15 to 18 dB and its phase margin fell
to 31 to 38 deg at 10 nF and 35 to 50 deg at 1 nF, against 45 deg, while
the 1 nF on ratio gained only 0.02. The 1 pF holding pulse also climbed
more slowly. Rn went the other way, to 2.8 um (2.6 kOhm at tt, node A at
22 to 32 ns over the corners), and the coupling gain, not Rn, sets how
hard a 1 nF ramp drives the BigFET before the latch acts.

2.3 The fast path drifted the 1 pF rail through the holding window
------------------------------------------------------------------

With Mi at 60 um and Cf at 70 x 70 um, the sizes that damp the 1.8 V loop,
node F fell from 2.4 V to 0.2 V over the whole 100 ns pulse at ff, 85 C,
and the 1 pF rail rose with it from 4.34 to 4.51 V. The rail reached
within 1 % of its mean only at 38 ns, and the ripple was 3.2 %. The
thick-oxide Mi carries less current for its width, so F settled through
Cf far more slowly than in the 1.8 V detector. Mi at 20 um and Cf at
50 x 50 um left the 1 pF ripple at 1 % or less and the phase margin at
52 deg or more at 10 nF in that step.

2.4 One dropped diode was not caught at ff, 85 C
------------------------------------------------

With Rp at 47 kOhm the holding voltage was 4.52 V at ff, 85 C, and the
planted fault that leaves a stage out of the string lowered it only to
3.88 V, above the 3.85 V floor, so holding_voltage passed under the fault.
The string ran at about 21 uA and node B needed about 1 V to make Mn sink
Rn's current. A wider Mn (40 or 60 um) took 0.15 to 0.27 V off but cost
10 to 25 deg of phase margin. Rp at 150 kOhm runs the string at about
7 uA and takes 0.17 V off the holding voltage with the loop gain nearly
unchanged, because the string's own small-signal resistance rises with
Rp. The holding voltage is now 4.33 V at ff, 85 C, and the fault gives
3.74 V.

2.5 The model fit failed under the dropped-diode fault
------------------------------------------------------

With a stage left out, the clamp drew 69 mA at 3.6 V, ff, 85 C, so the
fit's coupling step from the corner supply started from a conducting clamp
and the node-A fit ran to the end of its range. A failed fit is an error
and not a failure of the model's row, so the fault was not caught. The
coupling step now starts at the corner supply or 0.5 V below the fitted
holding voltage, whichever is lower, and the resting current is taken from
the step's own run. The fitted figures of the 1.8 V macro are unchanged,
since its holding voltage is above 2.5 V, and the model's fitted holding
voltage under the fault is below the 3.85 V floor.

2.6 The loop-gain testbench found no latched point at -40 C
-----------------------------------------------------------

The operating point of the loop-gain testbench settled in the off state at
ss, -40 C and at the fs, -40 C crossing, where the 0.25 A holding current
lifted the rail to 18 to 20 V, and the phase margin could not be measured. The nodeset now holds node F as well,
near its latched value, and the testbench finds the latched point at every
corner and crossing and at all three domains.

2.7 The 1 nF on ratio fell to 0.43 at a -40 C crossing
------------------------------------------------------

With Ct at 42 x 42 um the holding pulse into 1 nF reached the holding
voltage of 5.68 V at ss, -40 C with low passives only at 11 ns, and at
10 ns the BigFET carried 0.43 of the mean current on the coupled drive
alone, against the locked 0.5 at ss_cold, in the first crossings run,
whose record was replaced after the fix. fs at both temperatures gave 0.49 and 0.50. Ct at 50 x 50 um lowers
the coupling gain to 0.35 to 0.40, so the ramp drives the BigFET harder
before the latch acts. The least on ratio over every corner and crossing
is now 0.52, and the 1 pF rail, which stalls lower, still reaches the
holding voltage by 26 ns at worst.

2.8 A 10 nF domain is taken over late
-------------------------------------

On 10 nF the 40 V holding pulse from 50 Ohm brings the rail to the
variant's 4.3 to 5.5 V holding voltage only after 50 to 70 ns, and at about
0.08 V/ns the coupled drive barely turns the BigFET on before the latch
fires. The on ratio is 0.16 to 0.21 and the ripple 3.4 to 8.2 % over the
corners, and the ripple is 37 % at ss, -40 C with low passives. The
variant is rated for 1 nF, these rows print at 10 nF as stretch rows, and
they stand on signoff/pending.

2.9 The first 3.3 V level path drew 361 nA in standby
-----------------------------------------------------

Six 1 x 1 um junctions into twenty 50 um segments (0.9 MOhm) with Ml at
32 / 0.5 um put the level at 4.46 V at ff, 85 C and 6.09 V at ss, -40 C,
but the standby at 3.6 V, ff, 85 C was 361 nA against the 100 nA aim
(schematic). At 85 C the stack already conducts at 3.6 V, G rises, and
Ml conducts below its threshold from A through Ms. A heavier load made it
worse, 487 nA at 40 segments and 781 nA at 60, because it let G rise
further. Ml at 1 um long cuts its drain-induced leakage, and 60 segments
with Ml at 32 / 1 um draw 191 nA, with the level at 4.60 and 6.20 V. The
least found, 140 nA with 80 segments and Ml at 8 / 1 um, lifts the cold
level to 6.51 V, too close to its 6.6 V row
(runs/abeclamp33_level_sizing.txt), and the aim stands on
signoff/pending.

2.10 The latch fired again after a glitch
-----------------------------------------

With the 2.7 MOhm load and no reset on G, the supply current 300 ns after
the 5.5 V glitch on 3.6 V was 19.8 mA at ff, 85 C with high passives: the
latch fired again once it let go and held (schematic). The first form, with
the 0.9 MOhm load, already gave 10.97 uA there against 10 uA. During the
glitch the stack lifts G, and the heavier load leaves G up while the latch
lets go, so Ml pulls A down again. Mr, a 2 / 1 um nfet_g5v0d10v5 from G to
VSS gated by B, empties G while the latch holds, and the release is then
3.33 uA at that corner and 1.14 uA at ff, 85 C (schematic).

2.11 The 3.3 V detector layout
------------------------------

The first build of the 3.3 V detector failed lvs with A shorted to VSS and
drc with 54 metal 2 spacing errors, a deep n-well to n-well spacing error
and two MIM contact errors. Magic's getcell aligns a generated device's
reference box, and the drawn extent reaches 0.27 to 0.48 um past it, so
every generated device sat lower and further left than the script's
arithmetic assumed: Ms's A lead met Mi's VSS lead at the trunks, and Ml's
drain no longer met Ms's source. Each device is now moved until its drawn
lower-left corner is where the script puts it, and the level path sits
0.09 um higher so that Ms's A lead keeps 0.2 um from Mi's VSS lead. Cf,
the same size as Ct, stood offset over Ct, and its plate edge crossed
Ct's top-plate contacts, which the kit forbids; the two plates now lie
exactly one over the other, and node A leaves Cf's metal 4 up a riser
above Ct. Mr's source first reached VSS through its own guard ring and the
substrate, which lvs rejects; it now drops on metal 3 to Ct's bottom plate.

2.12 The extracted detector climbed past 30 ns
----------------------------------------------

The first sign-off run of the variant with its detector drawn missed the
locked holding-climb row: 30.7 ns at ss, -40 C against 30 ns, where the
schematic with the level path gave 27.3 ns. The extraction puts about
0.45 pF more on node A, 0.24 pF to VSS and 0.18 pF to F, most of it the
metal 4 over the stacked MIM capacitors counted against metal 3 and
metal 5, and a 0.24 pF capacitor added to A in the schematic alone gave
28.5 ns. Two fixes were run with the drawn detector: Ct cut to 50 x 47 and
50 x 45 um gave 29.7 and 29.1 ns, but took the holding loop's least
margin to 45.8 and 45.4 deg and its 1 nF ripple to 4.7 and 4.8 %; Rn cut
from 2.8 to 2.0 um gave 28.9 ns with the margin at 50.1 deg and the
ripple at 3.9 %, and was kept. With the lower Rn the level-held loop's
gain at ff, 85 C stays just under 0 dB, so that loop has no crossover
there (section 11.5 of the datasheet), and the loop-gain testbench prints
such a loop's margin as 180 deg instead of stopping without a figure.
