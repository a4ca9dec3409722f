* ==============================================================================
* level.sp  Trigger level of the macro on a slow ramp, shared body
* ==============================================================================

.param cdomain = 1e-12

* Protected domain, pad open
cdom   vdd 0  {cdomain}
rpad   pad 0  1e9

* Rail ramp, 1 V/us through 1 Ohm from 0 to 7 V
vramp  src 0  pwl(0 0 7u 7)
rramp  src vdd  1

.save v(vdd) @r.xdut.rstrap_vss[i]

.control
tran 1n 7u
let iclamp = @r.xdut.rstrap_vss[i]
meas tran fire_at when iclamp=10m rise=1
meas tran level_v find v(vdd) at=fire_at
print level_v
.endc
