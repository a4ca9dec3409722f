* abeclamp leakage bench: standby supply current at the corner's supply
* ==============================================================================
* leakage.sp  Standby current after a slow ramp
* ==============================================================================

.include ../circuits/abeclamp_detector.sp
.include ../circuits/abeclamp_bigfet.sp
.include ../circuits/abeclamp_pad.sp
.include ../circuits/abeclamp.sp

.param cdomain = 1e-12

* Macro and protected domain, PAD at VSS
xdut   vdd 0 0 gate  abeclamp
cdom   vdd 0  {cdomain}
xload  gate 0 0 0  sky130_fd_pr__nfet_01v8  w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58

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

.end
