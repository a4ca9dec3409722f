* ==============================================================================
* overvoltage.sp  Clamp current and release on a supply over-voltage
* ==============================================================================

.param cdomain = 1e-9

* Protected domain, pad at VSS through 1 kOhm
cdom   vdd 0  {cdomain}
rpad   pad 0  1k

* Supply with over-voltage
* vmax through 0.5 Ohm, raised to vover from 1 to 11 us with 100 ns edges.
* The release is judged from 3 us after the supply is back at vmax.
vsup   sup 0  pwl(0 {vmax} 1u {vmax} 1.1u {vover} 11.1u {vover} 11.2u {vmax})
rsup   sup vdd  0.5

.save i(vsup) v(vdd) @r.xdut.rstrap_vss[i]

.control
tran 5n 25u
let isup = abs(i(vsup))
let iclamp = @r.xdut.rstrap_vss[i]
let power = iclamp * v(vdd)
meas tran clamp_mean avg iclamp from=2u to=11u
meas tran clamp_max max iclamp from=1u to=12u
meas tran rail_mean avg v(vdd) from=2u to=11u
meas tran bigfet_energy integ power from=1u to=12u
meas tran current_max max isup from=14.2u to=25u
let clamp_ma = 1e3 * clamp_mean
let clamp_peak_ma = 1e3 * clamp_max
let energy_uj = 1e6 * bigfet_energy
let release_ua = 1e6 * current_max
print clamp_ma clamp_peak_ma rail_mean energy_uj release_ua
.endc
