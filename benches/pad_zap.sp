* abeclamp pad_zap bench: 1 A, 100 ns transmission-line pulse from PAD to VSS
* ==============================================================================
* pad_zap.sp  1 A TLP into the pad, two-pass amplitude
* ==============================================================================

.include ../circuits/abeclamp_detector.sp
.include ../circuits/abeclamp_bigfet.sp
.include ../circuits/abeclamp_pad.sp
.include ../circuits/abeclamp.sp

.param cdomain = 1e-12
.param vtlp    = 54.5

* Macro, domain and input-device load
xdut   vdd 0 pad gate  abeclamp
cdom   vdd 0  {cdomain}
xload  gate 0 0 0  sky130_fd_pr__nfet_01v8  w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58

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

.end
