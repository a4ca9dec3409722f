* abeclamp loop_gain bench: phase margin of the holding loop
* ==============================================================================
* loop_gain.sp  Holding-loop gain by Tian's method, 1.8 V, latched state
* ==============================================================================

.include ../circuits/abeclamp_detector.sp
.include ../circuits/abeclamp_bigfet.sp
.include ../circuits/abeclamp_pad.sp
.include ../circuits/abeclamp.sp

* Holding currents of tlp_hold's 10 V and 40 V pulses
.param ihold_light = 0.14
.param ihold_heavy = 0.74

* Macro, opened at the detector's supply
* The connections of circuits/abeclamp.sp, except that the detector's VDD
* pin is fed through the probe, which opens every path from the rail into
* Mp, the diode string, Mn and Rn. The BigFET's own gate capacitance to the
* rail stays closed, as it is part of the plant.
xdetector  vsense a 0           abeclamp_detector
xbigfet    srcfet vdd a drn     abeclamp_bigfet
xpad       pad gate vdd a 0     abeclamp_pad
rstrap_vdd vdd srcfet  {strap_vdd_ohm}
rstrap_vss drn 0       {strap_vss_ohm}
xload  gate 0 0 0  sky130_fd_pr__nfet_01v8  w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58

.nodeset v(vdd)=3.0 v(a)=1.0 v(xdetector.b)=0.9 v(xdetector.k)=2.9

.include common/loop_gain.sp

.end
