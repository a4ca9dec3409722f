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
few picoohm. The internal node behind it cannot be solved once the pad swings
through zero. Every kit diode in the pad cell is now given ``rs_int=0``, as
the kit's own ESD diode wrapper does.

1.2 Clamp misses the glitch at coupling gain 0.64
-------------------------------------------------

With Ct of 2 pF (coupling gain 0.64) and a 20 um sense PMOS, the 3.0 V,
5 ns glitch left node A only 0.9 V below VDD. B rose to 0.6 V and fell back,
and the clamp peaked at 18 mA at tt and 12 mA at ss_cold, so the release
was never exercised. Mp was widened to 120 um, so it drives the string at
barely 1 V of source-gate voltage, and Ct was raised (section 1.3).

1.3 Holding loop rings with a 1 nF domain
-----------------------------------------

With Rn at 8.7 kOhm, the 40 V holding pulse into 1 nF overshot to 4.2 V,
the latch pulled A to 0 V, and the BigFET discharged the domain to 1.9 V,
below the holding voltage. Node A then followed the falling rail through the
BigFET's gate-to-well capacitance and recovered only through Rn, so the rail
took until 44 ns to settle and ripple_pct read 27 % at tt (limit 5 %).
Rn was cut to about 4.9 kOhm and Ct raised to 4.2 pF, so A recovers faster
and follows less of the rail. ripple_pct is now below 3 % at every corner.

1.4 A two-diode string passed the holding-voltage floor
-------------------------------------------------------

With Rp at 20 kOhm and 1 x 1 um NPNs, the string carried about 36 uA and
each diode dropped 0.72 V at ff, 85 C. A string with one diode left out then
still held 2.20 V, above the 2.1 V floor, so that slip would have gone
unseen. Rp was raised to about 80 kOhm and the NPNs to 1 x 2 um. The
holding voltage fell from 2.90 V to 2.71 V at ff, 85 C, which also lowers the
rail at 1 A, and the two-diode string now holds 2.075 V. A stronger Mn
lowered it as well, but made the 1 nF holding loop ring above 5 %.
