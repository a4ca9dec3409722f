* kit clamp poweron bench: 2 ns power-on ramp to 1.98 V on sky130_fd_io__top_lvclamp
* ==============================================================================
* kit_poweron.sp  Power-on current of the kit's rail clamp
* ==============================================================================

.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_io/spice/sky130_fd_io.spice

.param cdomain = 1e-12

* Kit clamp and protected domain
* The clamp's ground current is read by a 0 V source at src_bdy_lvc.
xdut   vdd vdd vss  sky130_fd_io__top_lvclamp
vclamp vss 0  0
cdom   vdd 0  {cdomain}

* Supply, 0 to 1.98 V in 2 ns through 1 Ohm, edge at 10 ns
vsup   sup 0  pwl(0 0 10n 0 12n 1.98)
rsup   sup vdd  1

.save i(vsup) i(vclamp) v(vdd) v(xdut.g_nclamp_lvc1)

.control
tran 0.1n 2.01u
let isup = abs(i(vsup))
meas tran current_max max isup from=110n to=2.01u
let current_ua = 1e6 * current_max
meas tran clamp_max max i(vclamp) from=0 to=110n
let clamp_peak_ma = 1e3 * clamp_max
meas tran rail_min_v min v(vdd) from=110n to=2.01u
meas tran trigger_peak_v max v(xdut.g_nclamp_lvc1) from=0 to=2.01u

* Charge of the first 100 ns from the edge, from the supply and through the
* clamp alone
meas tran supply_charge integ isup from=10n to=110n
meas tran clamp_charge integ i(vclamp) from=10n to=110n
let charge_nc = 1e9 * supply_charge
let clamp_charge_nc = 1e9 * clamp_charge
print current_ua clamp_peak_ma rail_min_v trigger_peak_v charge_nc clamp_charge_nc
.endc

.end
