* ==============================================================================
* tlp_iv.sp  TLP I-V point into the rail, two-pass amplitude, shared body
* ==============================================================================

.param cdomain = 1e-12
.param itarget = 1.0

* Protected domain, pad open
cdom   vdd 0  {cdomain}
rpad   pad 0  1e9

* TLP, 50 Ohm, 2 ns edges, 100 ns flat
vtlp   src 0  pulse(0 {50 * itarget + vrail} 1n 2n 2n 100n 1)
rtlp   src vdd  50

.save v(vdd) v(src) i(vtlp)

.control
* Pass one, then the open-circuit voltage for the target current
tran 20p 140n
meas tran rail_first avg v(vdd) from=30n to=90n
alterparam vrail = $&rail_first
reset

* Pass two
tran 20p 140n
meas tran rail_v avg v(vdd) from=30n to=90n
meas tran itlp avg i(vtlp) from=30n to=90n
meas tran rail_peak_v max v(vdd) from=0 to=10n
meas tran source_v max v(src) from=0 to=140n
let current_a = -itlp
print rail_v current_a rail_peak_v source_v
.endc
