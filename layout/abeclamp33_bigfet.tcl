# ==============================================================================
# abeclamp33_bigfet.tcl  3.3 V PMOS BigFET array, straps and merged extraction
# ==============================================================================

# The array is drawn by bigfet_array.tcl, shared with the other variant;
# this script names the cell and sets its device and geometry (um).
set bigfet_cell  abeclamp33_bigfet
set device       sky130_fd_pr__pfet_g5v0d10v5
set length       0.5
set row_pitch    7.02
set strip_pitch  1.46

# Diffusion strips of 0.96 um, widened to three licon and three mcon
# columns on every inner strip, 0.055 um from each gate (licon.11, the same
# on thick oxide), to keep the straps within 0.20 Ohm on rows of 146 um.
set strip_half   0.505
set licon_half   0.425
set mcon_half    0.445
set via1_half    0.47
set ring_y       {-6.0 -5.0 68.2 69.2}
set bus_y        {-6.5 69.7}

# Thick-oxide contacts and tap. The p+ ring has a marker of its own and is
# kept 1.0 um or more off the n-well, so that the two markers stay 0.8 um
# apart (hvi.2a asks 0.7) and the n-tap rings 1.3 um from it (diff/tap.20
# asks 0.76).
set diff_contact mvpdc
set tap_diff     mvpsd
set tap_contact  mvpsc

source [file join [file dirname [file normalize [info script]]] bigfet_array.tcl]
