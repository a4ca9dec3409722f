* ==============================================================================
* loop_gain.sp  Holding-loop gain by Tian's method, shared body
* ==============================================================================

* The wrapper rebuilds the macro with the detector's VDD pin on vsense and
* sets the nodeset of the latched state and the two holding currents.

* Holding current
* The currents that tlp_hold's pulses from 50 Ohm leave in the clamp on
* 1 pF and on 1 nF. A current source has no off state near the holding
* point, so the operating point can only settle latched.
.param cdomain = 1e-12
.param ihold   = {cdomain > 1e-10 ? ihold_heavy : ihold_light}
.param vprobe  = 1
.param iprobe  = 0

* Domain, pad open and holding current
cdom   vdd 0  {cdomain}
rpad   pad 0  1e9
ihold  0 vdd  dc {ihold}

* Probe, a series voltage and a shunt current at the break
vinj   vsense vdd  dc 0 ac {vprobe}
iinj   0 vsense    dc 0 ac {iprobe}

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
