* abeclamp33 poweron bench: 2 ns power-on ramp to the greatest supply and coupling capacitances
* ==============================================================================
* poweron.sp  Power-on current and coupling capacitances, 3.3 V
* ==============================================================================

.include ../../circuits/abeclamp33_detector.sp
.include ../../circuits/abeclamp33_bigfet.sp
.include ../../circuits/abeclamp33_pad.sp
.include ../../circuits/abeclamp33.sp

* Levels of the 3.3 V domain
.param vmax = 3.6

* Macro and input-device load
xdut   vdd 0 pad gate  abeclamp33
xload  gate 0 0 0  sky130_fd_pr__nfet_g5v0d10v5  w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58

* Standby copies for the coupling capacitances
xbigac   bs bn ba bd   abeclamp33_bigfet
vbig_a   ba 0  dc {vdd} ac 1
vbig_s   bs 0  dc {vdd}
vbig_n   bn 0  dc {vdd}
vbig_d   bd 0  dc 0
xdetac   dv da dg      abeclamp33_detector
vdet_a   da 0  dc {vdd} ac 1
vdet_v   dv 0  dc {vdd}
vdet_g   dg 0  dc 0

.include ../common/poweron.sp

.end
