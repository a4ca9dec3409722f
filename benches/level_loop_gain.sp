* abeclamp level_loop_gain bench: phase margin of the level-held loop
* ==============================================================================
* level_loop_gain.sp  Level-held loop gain by Tian's method, 1.8 V
* ==============================================================================

.include ../circuits/abeclamp_detector.sp
.include ../circuits/abeclamp_bigfet.sp
.include ../circuits/abeclamp_pad.sp
.include ../circuits/abeclamp.sp

* Weak source
* 1 mA, the slow-charge testbench's source at 1 mV/ns into 1 nF, which the
* level path holds at its level without a latch.
.param iweak       = 1m
.param ihold_light = {iweak}
.param ihold_heavy = {iweak}

* Macro, opened at the detector's supply
* The break opens the stack of the level path and Rn together, the two
* ways by which the rail reaches G and A.
xdetector  vsense a 0           abeclamp_detector
xbigfet    srcfet vdd a drn     abeclamp_bigfet
xpad       pad gate vdd a 0     abeclamp_pad
rstrap_vdd vdd srcfet  {strap_vdd_ohm}
rstrap_vss drn 0       {strap_vss_ohm}
xload  gate 0 0 0  sky130_fd_pr__nfet_01v8  w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58

.nodeset v(vdd)=2.9 v(a)=2.3 v(xdetector.b)=0

.include common/loop_gain.sp

.end
