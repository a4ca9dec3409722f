* abeclamp33 cdomain_sweep bench: holding loop and 1 A rail against cdomain
* ==============================================================================
* cdomain_sweep.sp  Holding loop and 1 A rail against the 3.3 V domain
* ==============================================================================

.include ../../circuits/abeclamp33_detector.sp
.include ../../circuits/abeclamp33_bigfet.sp
.include ../../circuits/abeclamp33_pad.sp
.include ../../circuits/abeclamp33.sp

* Levels of the 3.3 V domain
.param vhold1p = 18
.param vrail   = 5.5

* Macro and input-device load
xdut   vdd 0 pad gate  abeclamp33
xload  gate 0 0 0  sky130_fd_pr__nfet_g5v0d10v5  w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58

.include ../common/cdomain_sweep.sp

.end
