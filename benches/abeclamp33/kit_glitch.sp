* kit clamp glitch bench: 5.5 V, 50 ns glitch onto a 3.6 V supply, sky130_fd_io__top_hvclamp
* ==============================================================================
* kit_glitch.sp  Firing and release of the kit's rail clamp
* ==============================================================================

.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_io/spice/sky130_fd_io.spice

* Levels of the 3.3 V domain
.param vmax    = 3.6
.param vglitch = 5.5

* Kit clamp, ground current read at vss
xdut   vdd vdd vss  sky130_fd_io__top_hvclamp

.include ../common/kit_glitch.sp

.end
