* ==============================================================================
* abeclamp_coupling.sp  Trigger resistor Rn and coupling trim Ct
* ==============================================================================

.subckt abeclamp_coupling VDD A VSS

* Rn, VDD to A
* About 3.7 kOhm at typical, so node A (10 pF) recovers with about 40 ns,
* and within 50 ns at high resistance. A slower A lets a 1 nF domain ring in
* the holding loop, because A tracks the rail through the BigFET's
* gate-to-well capacitance.
xrn  VDD A  VSS  sky130_fd_pr__res_high_po  w=0.35 l=2.75

* Ct, A to VSS
* MIM over the array, 5.4 pF, more than the BigFET's gate to VDD, so the
* coupling gain is about 0.45. A higher gain lets a 1 nF domain overshoot
* and ring in the holding loop, and misses a 5 ns glitch at -40 C. The
* price is a power-on edge that draws tens of mA for a few ns.
xct  A   VSS     sky130_fd_pr__cap_mim_m3_1  w=52 l=52

.ends abeclamp_coupling
