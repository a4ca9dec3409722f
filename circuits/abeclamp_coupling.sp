* ==============================================================================
* abeclamp_coupling.sp  Trigger resistor Rn and coupling trim Ct
* ==============================================================================

.subckt abeclamp_coupling VDD A VSS

* Rn, VDD to A
* About 3.3 kOhm at typical, so node A (about 11 pF) recovers with about
* 37 ns, and a 2 ns power-on edge leaves under 30 uA in the BigFET 100 ns
* later at every corner.
xrn  VDD A  VSS  sky130_fd_pr__res_high_po  w=0.35 l=2.46

* Ct, A to VSS
* MIM, 6.3 pF, more than the BigFET's gate to VDD, so the coupling gain is
* about 0.4. A higher gain lets a 0.2 ns edge peak above 5 V at 1 A, and a
* lower one lets a 1 pF rail stall below the holding voltage while A
* recovers, so the holding pulse settles late.
xct  A   VSS     sky130_fd_pr__cap_mim_m3_1  w=56 l=56

.ends abeclamp_coupling
