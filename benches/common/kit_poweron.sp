* ==============================================================================
* kit_poweron.sp  Power-on current of the kit's rail clamp, shared body
* ==============================================================================

* The wrapper places the clamp with its ground on vss and copies the clamp
* transistor's gate onto the top-level node trigger.

.param cdomain = 1e-12

* Clamp current and protected domain
vclamp vss 0  0
cdom   vdd 0  {cdomain}

* Supply, 0 to vmax in 2 ns through 1 Ohm, edge at 10 ns
vsup   sup 0  pwl(0 0 10n 0 12n {vmax})
rsup   sup vdd  1

.save i(vsup) i(vclamp) v(vdd) v(trigger)

.control
tran 0.1n 2.01u
let isup = abs(i(vsup))
meas tran current_max max isup from=110n to=2.01u
let current_ua = 1e6 * current_max
meas tran clamp_max max i(vclamp) from=0 to=110n
let clamp_peak_ma = 1e3 * clamp_max
meas tran rail_min_v min v(vdd) from=110n to=2.01u
meas tran trigger_peak_v max v(trigger) from=0 to=2.01u

* Charge of the first 100 ns from the edge, from the supply and through the
* clamp alone
meas tran supply_charge integ isup from=10n to=110n
meas tran clamp_charge integ i(vclamp) from=10n to=110n
let charge_nc = 1e9 * supply_charge
let clamp_charge_nc = 1e9 * clamp_charge
print current_ua clamp_peak_ma rail_min_v trigger_peak_v charge_nc clamp_charge_nc
.endc
