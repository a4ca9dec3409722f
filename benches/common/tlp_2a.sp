* ==============================================================================
* tlp_2a.sp  2 A TLP into the rail, two-pass amplitude, shared body
* ==============================================================================

.param cdomain = 1e-12
.param vtlp    = {100 + vrail}

* Protected domain, pad open
cdom   vdd 0  {cdomain}
rpad   pad 0  1e9

* TLP, 50 Ohm, 2 ns edges, 100 ns flat
vtlp   src 0  pulse(0 {vtlp} 1n 2n 2n 100n 1)
rtlp   src vdd  50

.save v(vdd) i(vtlp)

.control
* Pass one, then set the open-circuit voltage for 2.00 A
tran 20p 140n
meas tran rail_first avg v(vdd) from=30n to=90n
let vnext = 50 * 2.0 + rail_first
alterparam vtlp = $&vnext
reset

* Pass two
tran 20p 140n
meas tran rail_v avg v(vdd) from=30n to=90n
meas tran itlp avg i(vtlp) from=30n to=90n
meas tran rail_peak_v max v(vdd) from=0 to=10n
let current_a = -itlp
print rail_v current_a rail_peak_v
.endc
