* ==============================================================================
* loop_gain.sp  Loop gain by Tian's method, shared body
* ==============================================================================

* The wrapper rebuilds the macro with the detector's VDD pin on vsense and
* sets the nodeset of the state under test and the source currents on 1 pF
* and on heavier domains.

* Source current
* For the holding loop, the currents that tlp_hold's pulses from 50 Ohm
* leave in the clamp, where a current source has no off state, so the
* operating point can only settle latched. For the level-held loop, a
* source below the latch's holding current, which settles at the level.
.param cdomain = 1e-12
.param ihold   = {cdomain > 1e-10 ? ihold_heavy : ihold_light}
.param vprobe  = 1
.param iprobe  = 0

* Domain, pad open and source current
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
* The least return difference |1 + T| over the sweep says how close the
* loop comes to -1 at any gain, crossover or not.
let least_return_difference = vecmin(mag(1 + loop))
let peak_gain_db = vecmax(loop_db)
* A loop whose gain stays below 0 dB over the whole sweep has no crossover
* and cannot reach -1 at unity gain, so its phase margin is unbounded; it
* is printed as 180 deg, with the crossover at 0 MHz, and the peak gain and
* the least return difference show the case.
if peak_gain_db < 0
  let crossover_mhz = 0
  let phase_margin_deg = 180
else
  meas ac crossover when loop_db=0 fall=1
  meas ac phase_deg find loop_deg at=crossover
* The phase is unwrapped from DC, and a loop whose phase rises instead of
* falling would read above 180 deg, so the margin is folded into -180 to
* 180 deg.
  let margin_raw = 180 + phase_deg
  let phase_margin_deg = margin_raw - 360 * floor((margin_raw + 180) / 360)
  let crossover_mhz = crossover / 1e6
end
print dc_gain_db dc_phase_deg peak_gain_db least_return_difference crossover_mhz phase_margin_deg
.endc
