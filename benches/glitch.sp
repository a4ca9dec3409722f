* abeclamp glitch bench: 50 ns glitch onto the greatest supply
* ==============================================================================
* glitch.sp  Clamp firing and release on a 1.8 V supply glitch
* ==============================================================================

.include ../circuits/abeclamp_detector.sp
.include ../circuits/abeclamp_bigfet.sp
.include ../circuits/abeclamp_pad.sp
.include ../circuits/abeclamp.sp

* Levels of the 1.8 V domain
.param vmax    = 1.98
.param vglitch = 3.0

* Macro and input-device load
xdut   vdd 0 pad gate  abeclamp
xload  gate 0 0 0  sky130_fd_pr__nfet_01v8  w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58

.include common/glitch.sp

.end
