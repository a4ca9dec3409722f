* ==============================================================================
* abeclamp33_coupling.sp  3.3 V trigger resistor Rn and coupling trim Ct
* ==============================================================================

.subckt abeclamp33_coupling VDD A VSS

* Rn, VDD to A
* 2.0 um, 2.9 kOhm at DC at typical and 2.2 kOhm as the power-on testbench
* reads it at 50 MHz, so node A (about 11.5 pF with the detector extracted)
* recovers with about 26 ns at typical and 22 to 32 ns over the corners. An
* 18 V holding pulse into 1 pF stalls near 3.7 V while the BigFET takes the
* current on the coupled drive alone, and the rail then climbs to the
* holding voltage only as fast as A recovers, so a slower A leaves the rail
* short of it when the ripple window opens at 30 ns. At 2.8 um (3.7 kOhm at
* DC) the extracted detector, whose node A carries about 0.45 pF more than
* the schematic's, took 30.7 ns at ss, -40 C; at 2.0 um it takes 28.9 ns,
* and the holding loop gains 4 deg of phase margin at 10 nF.
xrn  VDD A  VSS  sky130_fd_pr__res_high_po  w=0.35 l=2.0

* Ct, A to VSS
* MIM, about 5 pF. The thick-oxide BigFET couples A to VDD as strongly
* as the 1.8 V one, through three times its gate-drain capacitance, so Ct
* brings the coupling gain from about 0.77 to 0.35 to 0.40. A lower gain
* takes a 1 nF domain over sooner but stalls the 1 pF holding pulse lower,
* and a higher one lets a 0.2 ns edge peak higher. At 42 um the 1 nF on
* ratio fell to 0.43 at ss, -40 C with low passives.
xct  A   VSS     sky130_fd_pr__cap_mim_m3_1  w=50 l=50

.ends abeclamp33_coupling
