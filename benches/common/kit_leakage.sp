* ==============================================================================
* kit_leakage.sp  Standby current of the kit's rail clamp, shared body
* ==============================================================================

.param cdomain = 1e-12

* Protected domain
cdom   vdd 0  {cdomain}

* Supply, 10 us ramp and 10 us hold
vsup   vdd 0  pwl(0 0 10u {vdd} 20u {vdd})

.save i(vsup)

.control
tran 10n 20u
let isup = -i(vsup)
meas tran supply_mean avg isup from=19u to=20u
let supply_na = 1e9 * supply_mean
print supply_na
.endc
