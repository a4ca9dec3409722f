* abeclamp33 level bench: trigger level on a 1 V/us ramp
* ==============================================================================
* level.sp  Trigger level of the 3.3 V macro on a slow ramp
* ==============================================================================

.include ../../circuits/abeclamp33_detector.sp
.include ../../circuits/abeclamp33_bigfet.sp
.include ../../circuits/abeclamp33_pad.sp
.include ../../circuits/abeclamp33.sp

* Macro and input-device load
xdut   vdd 0 pad gate  abeclamp33
xload  gate 0 0 0  sky130_fd_pr__nfet_g5v0d10v5  w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58

.include ../common/level.sp

.end
