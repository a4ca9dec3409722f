* ==============================================================================
* abeclamp33_coupling.sp  3.3 V trigger resistor Rn and coupling trim Ct
* ==============================================================================

.subckt abeclamp33_coupling VDD A VSS

* Rn, VDD to A
* About 2.6 kOhm at typical, so node A (about 8.3 pF) recovers with about
* 22 ns. An 18 V holding pulse into 1 pF stalls near 3.7 V while the BigFET
* takes the current on the coupled drive alone, and the rail then climbs to
* the holding voltage only as fast as A recovers, so a slower A leaves the
* rail short of it when the ripple window opens at 30 ns.
xrn  VDD A  VSS  sky130_fd_pr__res_high_po  w=0.35 l=2.8

* Ct, A to VSS
* MIM, about 3.6 pF. The thick-oxide BigFET couples A to VDD as strongly
* as the 1.8 V one, through three times its gate-drain capacitance, so Ct
* brings the coupling gain from about 0.77 to 0.42 to 0.47. A lower gain
* takes a 1 nF domain over sooner but stalls the 1 pF holding pulse lower,
* and a higher one lets a 0.2 ns edge peak higher.
xct  A   VSS     sky130_fd_pr__cap_mim_m3_1  w=42 l=42

.ends abeclamp33_coupling
