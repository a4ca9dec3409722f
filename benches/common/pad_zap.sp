* ==============================================================================
* pad_zap.sp  1 A TLP into the pad, two-pass amplitude, shared body
* ==============================================================================

.param cdomain = 1e-12
.param vtlp    = {50 + vrail + 1}

* Protected domain
cdom   vdd 0  {cdomain}

* TLP, 50 Ohm, 2 ns edges, 100 ns flat
vtlp   src 0  pulse(0 {vtlp} 1n 2n 2n 100n 1)
rtlp   src pad  50

.save v(vdd) v(pad) v(gate) i(vtlp)

.control
* Pass one, then set the open-circuit voltage for 1.00 A
tran 20p 140n
meas tran pad_first avg v(pad) from=30n to=90n
let vnext = 50 * 1.0 + pad_first
alterparam vtlp = $&vnext
reset

* Pass two
tran 20p 140n
meas tran rail_v avg v(vdd) from=30n to=90n
meas tran pad_v avg v(pad) from=30n to=90n
meas tran itlp avg i(vtlp) from=30n to=90n
* The gate peaks on the falling edge, when the clamp pulls the rail down
* faster than the gate node discharges, so take the maximum over the whole run.
let gate_above = v(gate) - v(vdd)
meas tran gate_above_rail_v max gate_above
let current_a = -itlp
print rail_v current_a gate_above_rail_v pad_v
.endc
