* abeclamp slow_charge_wave bench: slow-charge waveforms for the datasheet
* ==============================================================================
* slow_charge_wave.sp  Waveforms of the rail under a slow charge
* ==============================================================================

.include ../circuits/abeclamp_detector.sp
.include ../circuits/abeclamp_bigfet.sp
.include ../circuits/abeclamp_pad.sp
.include ../circuits/abeclamp.sp

* Macro and input-device load, as the slow_charge testbench
xdut   vdd 0 pad gate  abeclamp
xload  gate 0 0 0  sky130_fd_pr__nfet_01v8  w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58

.include common/slow_charge.sp

* Waveforms
* This block runs after the shared body's, on the transient that it leaves
* as the current plot.
.control
wrdata slow_charge_wave.txt v(vdd) @r.xdut.rstrap_vss[i]
.endc

.end
