* ==============================================================================
* kit_tlp_1a.sp  1 A TLP into the kit's rail clamp, shared body
* ==============================================================================

* The wrapper copies the clamp transistor's gate onto the top-level node
* trigger.

.param cdomain = 1e-12
.param vtlp    = {50 + vrail}

* Protected domain
cdom   vdd 0  {cdomain}

* TLP, 50 Ohm, 2 ns edges, 100 ns flat
vtlp   src 0  pulse(0 {vtlp} 1n 2n 2n 100n 1)
rtlp   src vdd  50

.save v(vdd) v(trigger) i(vtlp)

.control
* Pass one, then set the open-circuit voltage for 1.00 A
tran 20p 140n
meas tran rail_first avg v(vdd) from=30n to=90n
let vnext = 50 * 1.0 + rail_first
alterparam vtlp = $&vnext
reset

* Pass two
tran 20p 140n
meas tran rail_v avg v(vdd) from=30n to=90n
meas tran itlp avg i(vtlp) from=30n to=90n
meas tran rail_peak_v max v(vdd) from=0 to=10n
meas tran trigger_mean_v avg v(trigger) from=30n to=90n
let current_a = -itlp
print rail_v current_a rail_peak_v trigger_mean_v
.endc
