* ==============================================================================
* glitch.sp  Clamp firing and release on a supply glitch, shared body
* ==============================================================================

.param cdomain = 1e-12

* Protected domain, pad at VSS through 1 kOhm
cdom   vdd 0  {cdomain}
rpad   pad 0  1k

* Supply with glitch
* vmax through 4.7 Ohm, stepping up by vglitch with 5 ns edges. The half
* points sit at 202.5 and 252.5 ns, and the falling edge ends at 255 ns.
vsup   sup 0  pwl(0 {vmax} 200n {vmax} 205n {vmax + vglitch} 250n {vmax + vglitch} 255n {vmax})
rsup   sup vdd  4.7

.save i(vsup) @r.xdut.rstrap_vss[i] v(xdut.xdetector.b)

.control
tran 0.1n 2u
let isup = abs(i(vsup))
let iclamp = @r.xdut.rstrap_vss[i]
meas tran current_max max isup from=555n to=2u
meas tran clamp_max max iclamp from=200n to=300n
let current_ua = 1e6 * current_max
let clamp_peak_ma = 1e3 * clamp_max
meas tran b_peak_v max v(xdut.xdetector.b) from=200n to=300n
print current_ua clamp_peak_ma b_peak_v
.endc
