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

.save i(vsup) v(vdd) v(xdut.a) v(xdut.xdetector.k) v(xdut.xdetector.b)

.control
tran 10n 20u
let isup = -i(vsup)
meas tran supply_mean avg isup from=19u to=20u
let supply_na = 1e9 * supply_mean

* Standby state at the end of the hold
let gate_drive = v(vdd) - v(xdut.a)
meas tran gate_drive_end find gate_drive at=20u
meas tran k_end find v(xdut.xdetector.k) at=20u
meas tran b_end find v(xdut.xdetector.b) at=20u
let gate_drive_mv = 1e3 * gate_drive_end
let k_standby_mv = 1e3 * k_end
let b_standby_mv = 1e3 * b_end
print supply_na gate_drive_mv k_standby_mv b_standby_mv
.endc
