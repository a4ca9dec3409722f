# ==============================================================================
# abeclamp_pad.tcl  Sensor-input pad cell, diodes, Rsec and Msw
# ==============================================================================

# The cell is drawn by pad_cell.tcl, shared with the other variant; this
# script names it, chooses Msw's device and draws Msw's wiring.
set pad_cell   abeclamp_pad
set msw_device {sky130_fd_pr__pfet_01v8 {w 2 l 0.25 nf 2}}

# ------------------------------------------------------------------------------
# Msw
# ------------------------------------------------------------------------------

# The generator draws the source and drain strips at -0.54, 0 and 0.54 um,
# the poly contact heads at (-0.27, -1.32) and (0.27, 1.32), and its n-tap
# ring 1.11 um out. The outer strips are the source, tied to the ring.
proc draw_msw {x y} {
    foreach {sx y0 y1} [list -0.54 [expr {$y + 0.9}] [expr {$y + 1.945}]  0.54 [expr {$y - 1.945}] [expr {$y - 0.9}]] {
        rect m1 [expr {$x + $sx - 0.115}] $y0 [expr {$x + $sx + 0.115}] $y1
    }
    foreach ry [list [expr {$y + 1.83}] [expr {$y - 1.83}]] {
        rect m1 [expr {$x - 1.1}] [expr {$ry - 0.115}] [expr {$x + 1.1}] [expr {$ry + 0.115}]
        rect mcon [expr {$x - 0.9}] [expr {$ry - 0.085}] [expr {$x + 0.9}] [expr {$ry + 0.085}]
    }
    rect m1 [expr {$x + 0.7}] [expr {$y + 1.77}] [expr {$x + 1.1}] [expr {$y + 2.23}]
    rect via1 [expr {$x + 0.77}] [expr {$y + 1.87}] [expr {$x + 1.03}] [expr {$y + 2.13}]
    stub [expr {$x + 0.9}] [expr {$y + 2.0}] VDD2

    # Drain on GATE
    rect m1 [expr {$x - 0.16}] [expr {$y - 0.3}] [expr {$x + 0.16}] [expr {$y + 0.3}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    stub $x $y GATE

    # Both gate heads on A
    foreach {gx gy} {0.27 1.32 -0.27 -1.32} {
        rect m1 [expr {$x + $gx - 0.16}] [expr {$y + $gy - 0.16}] [expr {$x + $gx + 0.16}] [expr {$y + $gy + 0.16}]
        rect via1 [expr {$x + $gx - 0.13}] [expr {$y + $gy - 0.13}] [expr {$x + $gx + 0.13}] [expr {$y + $gy + 0.13}]
        stub [expr {$x + $gx}] [expr {$y + $gy}] A
    }
}

source [file join [file dirname [file normalize [info script]]] pad_cell.tcl]
