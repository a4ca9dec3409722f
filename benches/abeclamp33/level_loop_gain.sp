* abeclamp33 level_loop_gain bench: phase margin of the level-held loop
* ==============================================================================
* level_loop_gain.sp  Level-held loop gain by Tian's method, 3.3 V
* ==============================================================================

.include ../../circuits/abeclamp33_detector.sp
.include ../../circuits/abeclamp33_bigfet.sp
.include ../../circuits/abeclamp33_pad.sp
.include ../../circuits/abeclamp33.sp

* Weak source
* 0.4 mA, the greatest of 0.1, 0.2, 0.4 and 1 mA that the variant's level
* path holds at ff, 85 C without a latch. At 1 mA the latch fires and the
* rail relaxes between the holding voltage and the level instead.
.param iweak       = 0.4m
.param ihold_light = {iweak}
.param ihold_heavy = {iweak}

* Macro, opened at the detector's supply
* The break opens the stack of the level path and Rn together, the two
* ways by which the rail reaches G and A.
xdetector  vsense a 0           abeclamp33_detector
xbigfet    srcfet vdd a drn     abeclamp33_bigfet
xpad       pad gate vdd a 0     abeclamp33_pad
rstrap_vdd vdd srcfet  {strap33_vdd_ohm}
rstrap_vss drn 0       {strap33_vss_ohm}
xload  gate 0 0 0  sky130_fd_pr__nfet_g5v0d10v5  w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58

.nodeset v(vdd)=4.4 v(a)=3.8 v(xdetector.b)=0

.include ../common/loop_gain.sp

.end
