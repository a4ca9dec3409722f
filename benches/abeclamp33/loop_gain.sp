* abeclamp33 loop_gain bench: phase margin of the holding loop
* ==============================================================================
* loop_gain.sp  Holding-loop gain by Tian's method, 3.3 V, latched state
* ==============================================================================

.include ../../circuits/abeclamp33_detector.sp
.include ../../circuits/abeclamp33_bigfet.sp
.include ../../circuits/abeclamp33_pad.sp
.include ../../circuits/abeclamp33.sp

* Holding currents of tlp_hold's 18 V and 40 V pulses
.param ihold_light = 0.25
.param ihold_heavy = 0.70

* Macro, opened at the detector's supply
* The connections of circuits/abeclamp33.sp, except that the detector's VDD
* pin is fed through the probe.
xdetector  vsense a 0           abeclamp33_detector
xbigfet    srcfet vdd a drn     abeclamp33_bigfet
xpad       pad gate vdd a 0     abeclamp33_pad
rstrap_vdd vdd srcfet  {strap33_vdd_ohm}
rstrap_vss drn 0       {strap33_vss_ohm}
xload  gate 0 0 0  sky130_fd_pr__nfet_g5v0d10v5  w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58

.nodeset v(vdd)=5.5 v(a)=2.5 v(xdetector.b)=1.0 v(xdetector.k)=5.4 v(xdetector.xfeedback.f)=1.5

.include ../common/loop_gain.sp

.end
