* abeclamp33 overvoltage bench: 10 us at 1.5 times the greatest supply
* ==============================================================================
* overvoltage.sp  Clamp current and release on a 3.3 V over-voltage
* ==============================================================================

.include ../../circuits/abeclamp33_detector.sp
.include ../../circuits/abeclamp33_bigfet.sp
.include ../../circuits/abeclamp33_pad.sp
.include ../../circuits/abeclamp33.sp

* Levels of the 3.3 V domain
.param vmax  = 3.6
.param vover = 5.4

* Macro and input-device load
xdut   vdd 0 pad gate  abeclamp33
xload  gate 0 0 0  sky130_fd_pr__nfet_g5v0d10v5  w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58

.include ../common/overvoltage.sp

.end
