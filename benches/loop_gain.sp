* abeclamp loop_gain bench: phase margin of the holding loop
* ==============================================================================
* loop_gain.sp  Holding-loop gain by Tian's method, latched state
* ==============================================================================

.include ../circuits/abeclamp_detector.sp
.include ../circuits/abeclamp_bigfet.sp
.include ../circuits/abeclamp_pad.sp
.include ../circuits/abeclamp.sp

* Holding current
* The currents that tlp_hold's 10 V and 40 V pulses from 50 Ohm leave in the
* clamp. A current source has no off state near the holding point, so the
* operating point can only settle latched.
.param cdomain = 1e-12
.param ihold   = {cdomain > 1e-10 ? 0.74 : 0.14}
.param vprobe  = 1
.param iprobe  = 0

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

* Domain, input-device load and holding current
cdom   vdd 0  {cdomain}
xload  gate 0 0 0  sky130_fd_pr__nfet_01v8  w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
rpad   pad 0  1e9
ihold  0 vdd  dc {ihold}

* Probe, a series voltage and a shunt current at the break
vinj   vsense vdd  dc 0 ac {vprobe}
iinj   0 vsense    dc 0 ac {iprobe}

.nodeset v(vdd)=3.0 v(a)=1.0 v(xdetector.b)=0.9 v(xdetector.k)=2.9

.control
op
let hold_rail_v = v(vdd)
let hold_gate_v = v(a)
print hold_rail_v hold_gate_v

* Voltage injection, then current injection
ac dec 40 10k 10g
alterparam vprobe = 0
alterparam iprobe = 1
reset
ac dec 40 10k 10g

* Loop gain, T = (Tv Ti - 1) / (Tv + Ti + 2)
* Tv is the return of the voltage injection across the break and Ti the
* share of the injected current that flows back into the rail side.
let tv = -ac1.v(vdd) / ac1.v(vsense)
let ti = ac2.i(vinj) / (1 - ac2.i(vinj))
let loop = (tv * ti - 1) / (tv + ti + 2)
let loop_db = db(loop)
let loop_deg = 180 / pi * cph(loop)
let dc_gain_db = loop_db[0]
let dc_phase_deg = loop_deg[0]
meas ac crossover when loop_db=0 fall=1
meas ac phase_deg find loop_deg at=crossover
let phase_margin_deg = 180 + phase_deg
let crossover_mhz = crossover / 1e6
print dc_gain_db dc_phase_deg crossover_mhz phase_margin_deg
.endc

.end
