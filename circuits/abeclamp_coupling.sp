* ==============================================================================
* abeclamp_coupling.sp  Trigger resistor Rn and coupling trim Ct
* ==============================================================================

.subckt abeclamp_coupling VDD A VSS

* Rn, VDD to A
* About 4.9 kOhm at typical, so node A (8.8 pF) recovers with about 43 ns.
* A slower A lets a 1 nF domain ring in the holding loop, because A tracks
* the rail through the BigFET's gate-to-well capacitance.
xrn  VDD A  VSS  sky130_fd_pr__res_high_po  w=0.35 l=4

* Ct, A to VSS
* MIM over the array, 4.2 pF, as much as the BigFET's gate to VDD, so the
* coupling gain is near 0.5. Less coupling would let a 1 nF domain
* overshoot and ring in the holding loop, and would miss a 5 ns glitch at
* -40 C. The price is a power-on edge that draws tens of mA for a few ns.
xct  A   VSS     sky130_fd_pr__cap_mim_m3_1  w=46 l=46

.ends abeclamp_coupling
