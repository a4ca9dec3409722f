.. ==============================================================================
.. failures.rst  Design failures met on abeclamp, with cause and fix
.. ==============================================================================

=========================
abeclamp design failures
=========================

1 Failures
==========

Each note gives what was seen, its cause and the fix. Figures are from the
schematic, run with ``signoff sim`` at the corner named.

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
Every testbench runs through with it, but a testbench that pulls the pad
itself below -0.1 V may stop again. The model gives the primary diodes no series resistance, so
the pad voltage under a zap is somewhat understated.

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
diode's perimeter takes only about 21 mV off. The row stays on the pending
list with its best figure.
