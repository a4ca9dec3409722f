* ==============================================================================
* cdomain_sweep.sp  Holding loop and 1 A rail against the domain, shared body
* ==============================================================================

.param cdomain = 1e-12

* Stages
* 0: tlp_hold's pulse on 1 pF, for the holding voltage of the corner
* 1: tlp_hold's pulse on cdomain, vhold1p up to 100 pF and 40 V above
* 2: 1 A pulse on cdomain, open-circuit voltage from the pass before
.param stage   = 0
.param cload   = {stage == 0 ? 1e-12 : cdomain}
.param vhold   = {cdomain > 1e-10 ? 40 : vhold1p}
.param vsource = {stage == 0 ? vhold1p : (stage == 1 ? vhold : 50 * 1.0 + vrail)}

* Protected domain, pad open
cdom   vdd 0  {cload}
rpad   pad 0  1e9

* TLP, 50 Ohm, 2 ns edges, 200 ns flat
* Behind 50 Ohm a 10 nF domain reaches the holding voltage only after about
* 45 ns, so the flat top is long enough for windows that start that late.
vtlp   src 0  pulse(0 {vsource} 1n 2n 2n 200n 1)
rtlp   src vdd  50

.save v(vdd) v(src) i(vtlp) @r.xdut.rstrap_vss[i]

.control
* Stage 0
tran 20p 120n
meas tran vhold_1pf avg v(vdd) from=30n to=90n
let threshold_v = 0.9 * vhold_1pf
print vhold_1pf threshold_v
set threshold = $&threshold_v

* Stage 1
* Every window starts a fixed time after the rail first reaches 90 % of
* the stage 0 holding voltage, so that a large domain's own rise stays
* out of it. On 1 pF the rail settles into the holding voltage from below,
* so the full value is reached late or not at all.
alterparam stage = 1
reset
tran 20p 200n
meas tran reach_hold when v(vdd)=$threshold rise=1
let on_from   = reach_hold + 10n
let on_to     = reach_hold + 95n
let mean_from = reach_hold + 30n
let mean_to   = reach_hold + 90n
let iclamp    = @r.xdut.rstrap_vss[i]
meas tran holding_v avg v(vdd) from=$&mean_from to=$&mean_to
meas tran rail_max max v(vdd) from=$&mean_from to=$&mean_to
meas tran rail_min min v(vdd) from=$&mean_from to=$&mean_to
meas tran clamp_mean avg iclamp from=$&mean_from to=$&mean_to
meas tran clamp_least min iclamp from=$&on_from to=$&on_to
meas tran hold_source_v max v(src) from=0 to=200n
let on_ratio      = clamp_least / clamp_mean
let ripple_pct    = 100 * (rail_max - rail_min) / holding_v
let clamp_ma      = 1000 * clamp_mean
let reach_hold_ns = 1e9 * reach_hold
let on_from_ns    = 1e9 * on_from
let on_to_ns      = 1e9 * on_to
let mean_from_ns  = 1e9 * mean_from
let mean_to_ns    = 1e9 * mean_to
print reach_hold_ns on_from_ns on_to_ns mean_from_ns mean_to_ns
print holding_v on_ratio ripple_pct clamp_ma hold_source_v

* Stage 2, first pass
alterparam stage = 2
reset
tran 20p 200n
meas tran reach_first when v(vdd)=$threshold rise=1
let first_from = reach_first + 30n
let first_to   = reach_first + 90n
meas tran rail_first avg v(vdd) from=$&first_from to=$&first_to

* Stage 2, second pass at the open-circuit voltage for 1.00 A
alterparam vrail = $&rail_first
reset
tran 20p 200n
meas tran reach_1a when v(vdd)=$threshold rise=1
let rail_from = reach_1a + 30n
let rail_to   = reach_1a + 90n
meas tran rail_1a_v avg v(vdd) from=$&rail_from to=$&rail_to
meas tran itlp avg i(vtlp) from=$&rail_from to=$&rail_to
meas tran source_1a_v max v(src) from=0 to=200n
let current_a    = -itlp
let reach_1a_ns  = 1e9 * reach_1a
let rail_from_ns = 1e9 * rail_from
let rail_to_ns   = 1e9 * rail_to
print rail_1a_v current_a source_1a_v reach_1a_ns rail_from_ns rail_to_ns
.endc
