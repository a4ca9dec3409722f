# ==============================================================================
# pad_lvs_setup.tcl  Netgen setup of the pad cell's read-back LVS
# ==============================================================================

source $::env(PDK_ROOT)/sky130A/libs.tech/netgen/sky130A_setup.tcl

# Magic names the 0.35 um high-resistance poly after its width and the
# schematic uses the base model. Circuit 1 must be Magic's netlist, so the
# layout is given to netgen first.
equate classes "-circuit1 sky130_fd_pr__res_high_po_0p35" "-circuit2 sky130_fd_pr__res_high_po"
