* ==============================================================================
* slow_charge.sp  Rail under a slow charge into the domain, shared body
* ==============================================================================

* Source
* 50 V behind a resistor that sets the current for the charge rate on the
* domain, rate times cdomain. The source stays on for the whole run, so a
* source too weak to hold the latch shows its relaxation cycle in the last
* microsecond. The run lasts long enough for 6 V of unclamped charge.
.param cdomain = 1e-9
.param rate    = 1e8
.param isource = {rate * cdomain}
.param rsource = {50 / isource}
.param tstop   = {6 / rate + 2e-6}

* Protected domain, pad open
cdom   vdd 0  {cdomain}
rpad   pad 0  1e9

vchg   src 0  pwl(0 0 10n 50)
rchg   src vdd  {rsource}

* Run length, read back by the control block
vtime  tlen 0  {tstop}

.save v(vdd) v(tlen) @r.xdut.rstrap_vss[i]

.control
* Run length and step from the parameters, kept as variables across plots
op
let stop_s = v(tlen)
let step_s = stop_s / 20000
let from_s = stop_s - 1u
set stop = $&stop_s
set step = $&step_s
set from = $&from_s
tran $step $stop 0 $step
let iclamp = @r.xdut.rstrap_vss[i]
meas tran rail_peak_v max v(vdd)
meas tran rail_last_min_v min v(vdd) from=$from to=$stop
meas tran rail_last_max_v max v(vdd) from=$from to=$stop
meas tran clamp_last_max max iclamp from=$from to=$stop
meas tran clamp_last_min min iclamp from=$from to=$stop
let clamp_last_max_ma = 1e3 * clamp_last_max
let clamp_last_min_ma = 1e3 * clamp_last_min
print rail_peak_v rail_last_min_v rail_last_max_v clamp_last_min_ma clamp_last_max_ma
.endc
