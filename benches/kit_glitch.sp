* kit clamp glitch bench: 3.0 V, 50 ns glitch onto a 1.98 V supply, sky130_fd_io__top_lvclamp
* ==============================================================================
* kit_glitch.sp  Firing and release of the kit's rail clamp
* ==============================================================================

.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_io/spice/sky130_fd_io.spice

* Levels of the 1.8 V domain
.param vmax    = 1.98
.param vglitch = 3.0

* Kit clamp, ground current read at vss
xdut   vdd vdd vss  sky130_fd_io__top_lvclamp

.include common/kit_glitch.sp

.end
