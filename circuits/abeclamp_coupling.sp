* ==============================================================================
* abeclamp_coupling.sp  Trigger resistor Rn and coupling trim Ct
* ==============================================================================

.subckt abeclamp_coupling VDD A VSS

* Rn, VDD to A
* 23 squares of 0.35 um high-resistance poly, about 7.5 kOhm, so Rn times
* the 6.6 pF on A is about 50 ns.
xrn  VDD A  VSS  sky130_fd_pr__res_high_po  w=0.35 l=7.8

* Ct, A to VSS
* MIM over the array, 2 pF at 2 fF/um2. It adds to the BigFET's small Cgd so
* that A follows only about 0.64 of a fast VDD edge.
xct  A   VSS     sky130_fd_pr__cap_mim_m3_1  w=31.6 l=31.6

.ends abeclamp_coupling
