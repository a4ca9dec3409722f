* abeclamp33 slow_charge bench: slow charge into the domain, source set by rate and cdomain
* ==============================================================================
* slow_charge.sp  Rail under a slow charge into the 3.3 V domain
* ==============================================================================

.include ../../circuits/abeclamp33_detector.sp
.include ../../circuits/abeclamp33_bigfet.sp
.include ../../circuits/abeclamp33_pad.sp
.include ../../circuits/abeclamp33.sp

* Macro and input-device load
xdut   vdd 0 pad gate  abeclamp33
xload  gate 0 0 0  sky130_fd_pr__nfet_g5v0d10v5  w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58

.include ../common/slow_charge.sp

.end
