* ==============================================================================
* kit_glitch.sp  Firing and release of the kit's rail clamp, shared body
* ==============================================================================

* The wrapper places the clamp with its ground on vss.

.param cdomain = 1e-12

* Clamp current and protected domain
vclamp vss 0  0
cdom   vdd 0  {cdomain}

* Supply with glitch
* vmax through 4.7 Ohm, stepping up by vglitch with 5 ns edges. The falling
* edge ends at 255 ns.
vsup   sup 0  pwl(0 {vmax} 200n {vmax} 205n {vmax + vglitch} 250n {vmax + vglitch} 255n {vmax})
rsup   sup vdd  4.7

.save i(vsup) i(vclamp) v(vdd)

.control
tran 0.1n 2u
let isup = abs(i(vsup))
meas tran current_max max isup from=555n to=2u
meas tran clamp_max max i(vclamp) from=200n to=300n
let current_ua = 1e6 * current_max
let clamp_peak_ma = 1e3 * clamp_max
meas tran rail_min_v min v(vdd) from=555n to=2u
print current_ua clamp_peak_ma rail_min_v
.endc
