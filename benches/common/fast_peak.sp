* ==============================================================================
* fast_peak.sp  Rail peak of a fast-edged TLP, unpowered, shared body
* ==============================================================================

.param cdomain = 1e-12
.param ipulse  = 1
.param vtlp    = {50 * ipulse + vrail}

* Protected domain, PAD at VSS through 1 kOhm
cdom   vdd 0  {cdomain}
rpad   pad 0  1k

* TLP, 50 Ohm, 0.2 ns edges, 100 ns flat
* Before Mn acts, only the share of the edge that node A does not follow
* drives the BigFET, so the rail peaks within the first nanoseconds.
vtlp   src 0  pulse(0 {vtlp} 1n 0.2n 0.2n 100n 1)
rtlp   src vdd  50

* Pulse current in amperes, read back by the control block
vset   iset 0  {ipulse}

.save v(vdd) v(xdut.a) v(iset) i(vtlp)

.control
* Pass one, then set the open-circuit voltage for the pulse current
tran 10p 110n
meas tran rail_first avg v(vdd) from=30n to=90n
meas tran iset_a avg v(iset) from=30n to=90n
let vnext = 50 * iset_a + rail_first
alterparam vtlp = $&vnext
reset

* Pass two
tran 10p 110n
meas tran rail_peak_v max v(vdd) from=1n to=11n
meas tran rail_peak_at max_at v(vdd) from=1n to=11n
meas tran gate_peak_v max v(xdut.a) from=1n to=11n
meas tran rail_v avg v(vdd) from=30n to=90n
meas tran itlp avg i(vtlp) from=30n to=90n
let current_a = -itlp
let rail_peak_ns = 1e9 * rail_peak_at
print rail_peak_v rail_peak_ns gate_peak_v rail_v current_a
.endc
