* kit clamp poweron bench: 2 ns power-on ramp to 3.6 V on sky130_fd_io__top_hvclamp
* ==============================================================================
* kit_poweron.sp  Power-on current of the kit's rail clamp
* ==============================================================================

.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_io/spice/sky130_fd_io.spice

* Levels of the 3.3 V domain
.param vmax = 3.6

* Kit clamp, ground current read at vss, gate copied onto trigger
xdut     vdd vdd vss  sky130_fd_io__top_hvclamp
etrigger trigger 0  xdut.g_nclamp 0  1

.include ../common/kit_poweron.sp

.end
