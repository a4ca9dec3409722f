* ==============================================================================
* leakage.sp  Standby current after a slow ramp, shared body
* ==============================================================================

.param cdomain = 1e-12

* Protected domain, PAD tied to VSS by the wrapper
cdom   vdd 0  {cdomain}

* Supply, 10 us ramp and 10 us hold
* The current comes from a transient because a failed operating point would
* fall back to a transient one without saying so.
vsup   vdd 0  pwl(0 0 10u {vdd} 20u {vdd})

.save i(vsup)

.control
tran 10n 20u
let isup = -i(vsup)
meas tran supply_mean avg isup from=19u to=20u
let supply_na = 1e9 * supply_mean
print supply_na
.endc
