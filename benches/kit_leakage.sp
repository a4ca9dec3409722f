* kit clamp leakage bench: standby supply current of sky130_fd_io__top_lvclamp
* ==============================================================================
* kit_leakage.sp  Standby current of the kit's rail clamp
* ==============================================================================

.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_io/spice/sky130_fd_io.spice

* The kit's clamp is taken from its own netlist, never copied. The netlist
* gives its transistors no junction areas, so their drain junctions neither
* leak nor load the rail here.

* Kit clamp
* drn_lvc on VDD, src_bdy_lvc on VSS. ogc_lvc reaches no device in the
* netlist and is tied to VDD, as the kit's Verilog model ties it.
xdut   vdd vdd 0  sky130_fd_io__top_lvclamp

.include common/kit_leakage.sp

.end
