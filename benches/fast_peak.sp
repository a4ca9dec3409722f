* abeclamp fast_peak bench: rail peak under a TLP with 0.2 ns edges
* ==============================================================================
* fast_peak.sp  Rail peak of a fast-edged TLP on the 1.8 V macro
* ==============================================================================

.include ../circuits/abeclamp_detector.sp
.include ../circuits/abeclamp_bigfet.sp
.include ../circuits/abeclamp_pad.sp
.include ../circuits/abeclamp.sp

* Levels of the 1.8 V domain
.param vrail = 3.5

* Macro and input-device load
xdut   vdd 0 pad gate  abeclamp
xload  gate 0 0 0  sky130_fd_pr__nfet_01v8  w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58

.include common/fast_peak.sp

.end
