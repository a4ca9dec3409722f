* abeclamp pad_substrate bench: 1 A pad zap with the up diode's vertical PNP
* ==============================================================================
* pad_substrate.sp  Substrate current of the up diode under a pad zap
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

* Vertical PNP of the up diode
* The p+ anode, its n-well and the substrate under it form a PNP that the
* diode model leaves out. Twenty-six 3.4 x 3.4 um kit devices (300.6 um2)
* stand for the 300 um2 anode, emitter on PAD, base on the n-well (VDD) and
* collector on the substrate, which the p+ guard ring ties to VSS. The
* collectors return through vsub, which only measures the current.
xpnp1   sub vdd pad  sky130_fd_pr__pnp_05v5_W3p40L3p40
xpnp2   sub vdd pad  sky130_fd_pr__pnp_05v5_W3p40L3p40
xpnp3   sub vdd pad  sky130_fd_pr__pnp_05v5_W3p40L3p40
xpnp4   sub vdd pad  sky130_fd_pr__pnp_05v5_W3p40L3p40
xpnp5   sub vdd pad  sky130_fd_pr__pnp_05v5_W3p40L3p40
xpnp6   sub vdd pad  sky130_fd_pr__pnp_05v5_W3p40L3p40
xpnp7   sub vdd pad  sky130_fd_pr__pnp_05v5_W3p40L3p40
xpnp8   sub vdd pad  sky130_fd_pr__pnp_05v5_W3p40L3p40
xpnp9   sub vdd pad  sky130_fd_pr__pnp_05v5_W3p40L3p40
xpnp10  sub vdd pad  sky130_fd_pr__pnp_05v5_W3p40L3p40
xpnp11  sub vdd pad  sky130_fd_pr__pnp_05v5_W3p40L3p40
xpnp12  sub vdd pad  sky130_fd_pr__pnp_05v5_W3p40L3p40
xpnp13  sub vdd pad  sky130_fd_pr__pnp_05v5_W3p40L3p40
xpnp14  sub vdd pad  sky130_fd_pr__pnp_05v5_W3p40L3p40
xpnp15  sub vdd pad  sky130_fd_pr__pnp_05v5_W3p40L3p40
xpnp16  sub vdd pad  sky130_fd_pr__pnp_05v5_W3p40L3p40
xpnp17  sub vdd pad  sky130_fd_pr__pnp_05v5_W3p40L3p40
xpnp18  sub vdd pad  sky130_fd_pr__pnp_05v5_W3p40L3p40
xpnp19  sub vdd pad  sky130_fd_pr__pnp_05v5_W3p40L3p40
xpnp20  sub vdd pad  sky130_fd_pr__pnp_05v5_W3p40L3p40
xpnp21  sub vdd pad  sky130_fd_pr__pnp_05v5_W3p40L3p40
xpnp22  sub vdd pad  sky130_fd_pr__pnp_05v5_W3p40L3p40
xpnp23  sub vdd pad  sky130_fd_pr__pnp_05v5_W3p40L3p40
xpnp24  sub vdd pad  sky130_fd_pr__pnp_05v5_W3p40L3p40
xpnp25  sub vdd pad  sky130_fd_pr__pnp_05v5_W3p40L3p40
xpnp26  sub vdd pad  sky130_fd_pr__pnp_05v5_W3p40L3p40
vsub   sub 0  0

* TLP, 50 Ohm, 2 ns edges, 100 ns flat
vtlp   src 0  pulse(0 {vtlp} 1n 2n 2n 100n 1)
rtlp   src pad  50

.save v(vdd) v(pad) i(vtlp) i(vsub)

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
meas tran isub avg i(vsub) from=30n to=90n
let current_a = -itlp
let substrate_ma = 1e3 * isub
let substrate_fraction = isub / current_a
print rail_v pad_v current_a substrate_ma substrate_fraction
.endc

.end
