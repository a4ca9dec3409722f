* abeclamp poweron bench: 2 ns power-on ramp to the greatest supply and coupling capacitances
* ==============================================================================
* poweron.sp  Power-on current and coupling capacitances, 1.8 V
* ==============================================================================

.include ../circuits/abeclamp_detector.sp
.include ../circuits/abeclamp_bigfet.sp
.include ../circuits/abeclamp_pad.sp
.include ../circuits/abeclamp.sp

* Levels of the 1.8 V domain
.param vmax = 1.98

* Macro and input-device load
xdut   vdd 0 pad gate  abeclamp
xload  gate 0 0 0  sky130_fd_pr__nfet_01v8  w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58

* Standby copies for the coupling capacitances
xbigac   bs bn ba bd   abeclamp_bigfet
vbig_a   ba 0  dc {vdd} ac 1
vbig_s   bs 0  dc {vdd}
vbig_n   bn 0  dc {vdd}
vbig_d   bd 0  dc 0
xdetac   dv da dg      abeclamp_detector
vdet_a   da 0  dc {vdd} ac 1
vdet_v   dv 0  dc {vdd}
vdet_g   dg 0  dc 0

.include common/poweron.sp

.end
