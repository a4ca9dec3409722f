# ==============================================================================
# abeclamp_bigfet.tcl  PMOS BigFET array, straps and merged extraction
# ==============================================================================

# The array is drawn by bigfet_array.tcl, shared with the other variant;
# this script names the cell and sets its device and geometry (um).
set bigfet_cell  abeclamp_bigfet
set device       sky130_fd_pr__pfet_01v8
set length       0.25
set row_pitch    6.66
set strip_pitch  0.87

# Diffusion strips of 0.62 um, widened to two licon and two mcon columns on
# every inner strip, so that both sides hold the same cuts at the same
# current each.
set strip_half   0.325
set licon_half   0.255
set mcon_half    0.265
set via1_half    0.29
set ring_y       {-6.0 -5.0 65.0 66.0}
set bus_y        {-6.5 66.5}
set diff_contact pdc
set tap_diff     psd
set tap_contact  psc

source [file join [file dirname [file normalize [info script]]] bigfet_array.tcl]
