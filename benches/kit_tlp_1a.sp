* kit clamp tlp_1a bench: 1 A, 100 ns transmission-line pulse into sky130_fd_io__top_lvclamp
* ==============================================================================
* kit_tlp_1a.sp  1 A TLP into the kit's rail clamp, two-pass amplitude
* ==============================================================================

.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_io/spice/sky130_fd_io.spice

* Levels of the 1.8 V domain
.param vrail = 3.5

* Kit clamp, gate copied onto trigger
xdut     vdd vdd 0  sky130_fd_io__top_lvclamp
etrigger trigger 0  xdut.g_nclamp_lvc1 0  1

.include common/kit_tlp_1a.sp

.end
