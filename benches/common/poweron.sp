* ==============================================================================
* poweron.sp  Power-on current and coupling capacitances, shared body
* ==============================================================================

* The wrapper places the standby copies of the BigFET and the detector,
* each at the corner's supply with 1 V of AC on node A alone, so that the AC
* current in every other terminal is that terminal's capacitance to A.

.param cdomain = 1e-12

* Protected domain, pad at VSS through 1 kOhm
cdom   vdd 0  {cdomain}
rpad   pad 0  1k

* Supply, 0 to vmax in 2 ns through 1 Ohm, edge at 10 ns
vsup   sup 0  pwl(0 0 10n 0 12n {vmax})
rsup   sup vdd  1

.save @r.xdut.rstrap_vss[i] v(xdut.xdetector.b) i(vsup) i(vbig_s) i(vbig_n) i(vbig_d) i(vdet_v) i(vdet_g)

.control
* Power-on transient
tran 0.1n 2.01u
let isup = abs(i(vsup))
meas tran current_max max isup from=110n to=2.01u
let current_ua = 1e6 * current_max
let iclamp = @r.xdut.rstrap_vss[i]
meas tran clamp_max max iclamp from=0 to=110n
let clamp_peak_ma = 1e3 * clamp_max
meas tran b_peak_v max v(xdut.xdetector.b) from=0 to=2.01u

* Charge of the first 100 ns from the edge, from the supply and through the
* BigFET alone
meas tran supply_charge integ isup from=10n to=110n
meas tran clamp_charge integ iclamp from=10n to=110n
let charge_nc = 1e9 * supply_charge
let clamp_charge_nc = 1e9 * clamp_charge
print current_ua clamp_peak_ma b_peak_v charge_nc clamp_charge_nc

* Capacitances at 50 MHz
ac lin 1 50meg 50meg
let omega = 2 * pi * 50e6
let bigfet_cgd_pf = abs(imag(i(vbig_d))) / omega * 1e12
let bigfet_cgs_pf = abs(imag(i(vbig_s))) / omega * 1e12
let bigfet_cgb_pf = abs(imag(i(vbig_n))) / omega * 1e12
let detector_cup_pf = abs(imag(i(vdet_v))) / omega * 1e12
let detector_ct_pf = abs(imag(i(vdet_g))) / omega * 1e12
let rn_kohm = 1e-3 / abs(real(i(vdet_v)))
let coupling_freq_mhz = 50
print bigfet_cgd_pf bigfet_cgs_pf bigfet_cgb_pf detector_cup_pf detector_ct_pf rn_kohm coupling_freq_mhz
.endc
