# ==============================================================================
# abeclamp33_pad.tcl  3.3 V sensor-input pad cell, diodes, Rsec and Msw
# ==============================================================================

# The cell is drawn by pad_cell.tcl, shared with the other variant; this
# script names it, chooses Msw's device and draws Msw's wiring.
set pad_cell   abeclamp33_pad
set msw_device {sky130_fd_pr__pfet_g5v0d10v5 {w 2 l 0.5 nf 2}}

# ------------------------------------------------------------------------------
# Msw
# ------------------------------------------------------------------------------

# The generator draws the source and drain strips at -0.79, 0 and 0.79 um, a
# poly contact head at each end of both fingers, at (+-0.395, +-1.32), and
# its n-tap ring 1.46 um out at the sides and 2.01 um at the ends. The heads
# leave no room for the source to run up to the ring, so the outer strips,
# the source, are tied across to the ring's sides, and the ring is strapped
# on metal 1 all round. Magic's GDS output lays the thick-oxide marker over
# the device's whole n-well, which must stay 2.0 um from a thin-oxide n-well
# (nwell.8). It is placed 2.84 um from the secondary up diode's.
proc draw_msw {x y} {
    set ring_x 1.46
    set ring_y 2.01

    # Tap ring and source on VDD2
    foreach ry [list [expr {$y + $ring_y}] [expr {$y - $ring_y}]] {
        rect m1 [expr {$x - $ring_x - 0.115}] [expr {$ry - 0.115}] [expr {$x + $ring_x + 0.115}] [expr {$ry + 0.115}]
        rect mcon [expr {$x - 1.2}] [expr {$ry - 0.085}] [expr {$x + 1.2}] [expr {$ry + 0.085}]
    }
    foreach rx [list [expr {$x - $ring_x}] [expr {$x + $ring_x}]] {
        rect m1 [expr {$rx - 0.115}] [expr {$y - $ring_y - 0.115}] [expr {$rx + 0.115}] [expr {$y + $ring_y + 0.115}]
        rect mcon [expr {$rx - 0.085}] [expr {$y - 1.4}] [expr {$rx + 0.085}] [expr {$y + 1.4}]
    }
    foreach {x0 x1} [list -$ring_x -0.79  0.79 $ring_x] {
        rect m1 [expr {$x + $x0}] [expr {$y - 0.5}] [expr {$x + $x1}] [expr {$y + 0.5}]
    }
    rect m1 [expr {$x + 0.95}] [expr {$y + 1.78}] [expr {$x + 1.45}] [expr {$y + 2.24}]
    rect via1 [expr {$x + 1.07}] [expr {$y + 1.88}] [expr {$x + 1.33}] [expr {$y + 2.14}]
    stub [expr {$x + 1.2}] [expr {$y + $ring_y}] VDD2

    # Drain on GATE
    rect m1 [expr {$x - 0.16}] [expr {$y - 0.3}] [expr {$x + 0.16}] [expr {$y + 0.3}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    stub $x $y GATE

    # One head of each finger on A
    foreach {gx gy} {0.395 1.32 -0.395 -1.32} {
        rect m1 [expr {$x + $gx - 0.16}] [expr {$y + $gy - 0.16}] [expr {$x + $gx + 0.16}] [expr {$y + $gy + 0.16}]
        rect via1 [expr {$x + $gx - 0.13}] [expr {$y + $gy - 0.13}] [expr {$x + $gx + 0.13}] [expr {$y + $gy + 0.13}]
        stub [expr {$x + $gx}] [expr {$y + $gy}] A
    }
}

source [file join [file dirname [file normalize [info script]]] pad_cell.tcl]
