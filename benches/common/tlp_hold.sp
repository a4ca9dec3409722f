* ==============================================================================
* tlp_hold.sp  Holding voltage, on ratio and rail ripple, shared body
* ==============================================================================

* Pulse amplitude
* vhold1p into the 1 pF domain. A 1 nF domain behind 50 Ohm rises with a
* 50 ns time constant and would still be below the holding voltage at 10 ns,
* where the on ratio starts, so it gets 40 V and passes the holding voltage
* by 5 ns.
.param cdomain = 1e-12
.param vhold   = {cdomain > 1e-10 ? 40 : vhold1p}

* Protected domain, pad open
cdom   vdd 0  {cdomain}
rpad   pad 0  1e9

* TLP, 50 Ohm, 2 ns edges, 100 ns flat
vtlp   src 0  pulse(0 {vhold} 1n 2n 2n 100n 1)
rtlp   src vdd  50

.save v(vdd) @r.xdut.rstrap_vss[i]

.control
tran 20p 120n
let iclamp = @r.xdut.rstrap_vss[i]
meas tran holding_v avg v(vdd) from=30n to=90n
meas tran rail_max max v(vdd) from=30n to=90n
meas tran rail_min min v(vdd) from=30n to=90n
meas tran clamp_mean avg iclamp from=30n to=90n
meas tran clamp_least min iclamp from=10n to=95n
let on_ratio = clamp_least / clamp_mean
let ripple_pct = 100 * (rail_max - rail_min) / holding_v
let clamp_ma = 1000 * clamp_mean

* Climb, the first time the rail comes within 1 % of the holding voltage
let reach_v = 0.99 * holding_v
set reach = $&reach_v
meas tran reach_at when v(vdd)=$reach rise=1
let reach_hold_ns = 1e9 * reach_at
print holding_v on_ratio ripple_pct clamp_ma reach_hold_ns
.endc
