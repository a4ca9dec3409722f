* ==============================================================================
* abeclamp_coupling.sp  Trigger resistor Rn and coupling trim Ct
* ==============================================================================

.subckt abeclamp_coupling VDD A VSS

* Rn, VDD to A
* About 4.9 kOhm at typical, so node A (7.5 pF) recovers with about 37 ns.
* A slower A lets a 1 nF domain ring in the holding loop, because A tracks
* the rail through the BigFET's gate-to-well capacitance.
xrn  VDD A  VSS  sky130_fd_pr__res_high_po  w=0.35 l=4

* Ct, A to VSS
* MIM over the array, 2.9 pF. With the BigFET's 4.2 pF to VDD it sets the
* coupling gain near 0.55, low enough that a 5 ns glitch to 4.98 V fires
* the latch at -40 C, and high enough that a 2 ns power-on edge only
* draws a few mA for a few ns.
xct  A   VSS     sky130_fd_pr__cap_mim_m3_1  w=38 l=38

.ends abeclamp_coupling
