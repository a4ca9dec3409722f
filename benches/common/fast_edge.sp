* ==============================================================================
* fast_edge.sp  Clamp release after a fast rail edge, shared body
* ==============================================================================

.param cdomain = 1e-12

* Protected domain, PAD at VSS through 1 kOhm
cdom   vdd 0  {cdomain}
rpad   pad 0  1k

* Supply at the corner's voltage through 1 Ohm
vsup   sup 0  {vdd}
rsup   sup vdd  1

* Pulse on VDD, 2 A from 50 Ohm, 0.2 ns edges, 10 ns flat
* The source idles at the supply, so it draws nothing before the edge. The
* falling edge ends at 15.4 ns.
vedge  src 0  pulse({vdd} {vdd + 100} 5n 0.2n 0.2n 10n 1)
redge  src vdd  50

.save v(vdd) v(sup) v(pad) v(gate) @r.xdut.rstrap_vss[i]

.control
tran 10p 50n
let iclamp = @r.xdut.rstrap_vss[i]

* Pulse and undershoot
meas tran clamp_max max iclamp from=5n to=15.4n
meas tran rail_peak_v max v(vdd) from=5n to=15.4n
meas tran rail_min_v min v(vdd) from=15.4n to=50n
meas tran pad_min_v min v(pad)
meas tran gate_min_v min v(gate)
let clamp_peak_ma = 1e3 * clamp_max

* Release, 30 ns after the falling edge
let rail_error = abs(v(vdd) - v(sup))
meas tran error_late find rail_error at=45.4n
meas tran clamp_late find iclamp at=45.4n
let rail_error_mv = 1e3 * error_late
let clamp_late_ma = 1e3 * clamp_late

print rail_error_mv clamp_late_ma clamp_peak_ma rail_peak_v rail_min_v pad_min_v gate_min_v
.endc
