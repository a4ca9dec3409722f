# ==============================================================================
# abeclamp_detector.tcl  Detector layout, coupling, feedback, diodes and level
# ==============================================================================

set layout_dir [file dirname [file normalize [info script]]]
addpath $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_pr/mag
file mkdir build/layout/abeclamp_detector
cd build/layout/abeclamp_detector

# ------------------------------------------------------------------------------
# Helpers, all coordinates in um
# ------------------------------------------------------------------------------

source [file join $layout_dir detector_procs.tcl]

# Place a cell with its lower-left corner at x, y and return its bounding box
proc place {cell x y {orient 0}} {
    box values ${x}um ${y}um ${x}um ${y}um
    # The reference corner is taken before rotation
    getcell $cell $orient child [expr {$orient == 180 ? "ur" : "ll"}]
    return [lmap value [box values] {expr {$value / 200.0}}]
}

# ------------------------------------------------------------------------------
# Devices
# ------------------------------------------------------------------------------

set rn_length 2.46
set rp_length 47
set ri_length 8

set cell(rn) [device sky130_fd_pr__res_high_po_0p35 [list w 0.35 l $rn_length]]
set cell(rp) [device sky130_fd_pr__res_high_po_0p35 [list w 0.35 l $rp_length]]
set cell(ri) [device sky130_fd_pr__res_high_po_0p35 [list w 0.35 l $ri_length]]

# The generator limits a MIM to 30 um a side unless told otherwise. Ct's
# bottom-plate strip is set 0.8 um further out than the generator's own
# spacing, so that Cf's metal 4 can cover all of Ct's top-plate contacts and
# still keep 1.2 um from the strip.
set cell(ct) [device sky130_fd_pr__cap_mim_m3_1 {w 56 l 56 wmax 56 lmax 56 end_spacing 2.0}]
set cell(cf) [device sky130_fd_pr__cap_mim_m3_2 {w 70 l 70 wmax 70 lmax 70}]

set cell(mp) [device sky130_fd_pr__pfet_01v8 {w 5 l 0.25 nf 26 viagt 100}]
set cell(mn) [device sky130_fd_pr__nfet_01v8 {w 5 l 0.18 nf 4 viagt 100}]
set cell(mi) [device sky130_fd_pr__nfet_01v8 {w 4 l 0.18 nf 6 viagt 100}]
# Mc's single 4 um finger is drawn as two of 2 um, because the dummies at
# each end need an even number of fingers between them. Lvs merges the two.
set cell(mc) [device sky130_fd_pr__pfet_01v8 {w 2 l 0.18 nf 4 viagt 100}]
set cell(q)  sky130_fd_pr__rf_npn_05v5_W1p00L2p00

# Level path, RL drawn as one array whose segments are wired in series
set rl_length   50
set rl_segments 20

set cell(rl) [device sky130_fd_pr__res_high_po_0p35 [list w 0.35 l $rl_length nx $rl_segments]]
set cell(ms) [device sky130_fd_pr__pfet_01v8 {w 4 l 0.18 nf 10 viagt 100}]
set cell(ml) [device sky130_fd_pr__nfet_01v8_lvt {w 4 l 0.18 nf 10 viagt 100}]
set cell(ql) sky130_fd_pr__rf_npn_05v5_W1p00L1p00

load abeclamp_detector -silent
box values 0 0 0 0

# ------------------------------------------------------------------------------
# Floorplan
# ------------------------------------------------------------------------------

# Cf is stacked over Ct. Ct's top plate and Cf's bottom plate are both node A
# on metal 4. Cf is turned so that its own bottom-plate strip is on the left,
# and its top plate (F) leaves on metal 5 to the right.
# Ct's top-plate contacts end 2.66 um inside its 58.66 um outline, and Cf's
# plate covers them by 0.13 um, with its metal 4 0.4 um beyond.
set bbox(cf) [place $cell(cf) 0 0 180]
set ct_right [expr {[lindex $bbox(cf) 2] + 2.13}]
set bbox(ct) [place $cell(ct) [expr {$ct_right - 58.66}] 0.4]

# Resistors under Cf left of Ct, staggered so that each bottom lead passes
# below the resistors to its right
set x 1.0
set y 0.0
foreach name {rp ri rn} {
    set bbox($name) [place $cell($name) $x $y]
    set x [expr {[lindex $bbox($name) 2] + 1.0}]
    set y [expr {$y + 1.5}]
}

# Trunks on metal 3, the VSS trunk merges with Ct's bottom plate
set x [lindex $bbox(ct) 2]
foreach net {VSS A VDD K B F} {
    set trunk($net) [expr {$x + 0.4}]
    set x [expr {$x + 1.6}]
}

# NPN array, one stage a row with K at the top, then Mi, Mn, Mp and Mc above
# it. Mc's n-well keeps the 1.27 um well spacing from Mp's.
set x0 [expr {$x + 3.0}]
set x1 [expr {$x0 + 8.62 + 5.6}]
set stages {{q1a q1b} {q2a q2b} {q3a q3b}}
set y 30.44
foreach stage $stages {
    lassign $stage qa qb
    set bbox($qa) [place $cell(q) $x0 $y]
    set bbox($qb) [place $cell(q) $x1 $y]
    set y [expr {$y - 15.22}]
}
set bbox(mi) [place $cell(mi) [expr {$x0 + 1.0}] [expr {[lindex $bbox(q1a) 3] + 2.5}]]
set bbox(mn) [place $cell(mn) [expr {$x0 + 1.0}] [expr {[lindex $bbox(mi) 3] + 1.5}]]
set bbox(mp) [place $cell(mp) [expr {$x0 + 1.0}] [expr {[lindex $bbox(mn) 3] + 1.5}]]
set bbox(mc) [place $cell(mc) [expr {$x0 + 1.0}] [expr {[lindex $bbox(mp) 3] + 1.6}]]

# Level path under Ct, whose bottom plate shields node G from A and F. RL
# spans Ct's height. Ms and Ml sit right of it, just above the top leads of
# Ri and Rn, with the NPN square above them, so that their leads reach the
# trunks below every stub of Mi, Mn and Mp.
# Ml sits 2 um above Ms, which lines its drain bus up with Ms's source bus
# (node M), and its source stub passes over Ms's tap ring.
set bbox(rl) [place $cell(rl) [expr {[lindex $bbox(ct) 0] + 1.0}] 0.7]
set level_left   [expr {[lindex $bbox(rl) 2] + 3.0}]
set level_bottom [expr {max([lindex $bbox(ri) 3], [lindex $bbox(rn) 3]) + 1.0}]
set bbox(ml) [place $cell(ml) $level_left [expr {$level_bottom + 2.0}]]
set bbox(ms) [place $cell(ms) [expr {[lindex $bbox(ml) 2] + 2.0}] $level_bottom]

set left_column  $level_left
set right_column [expr {$left_column + 8.62 + 5.6}]
set bottom_row   [expr {[lindex $bbox(ml) 3] + 2.5}]
set top_row      [expr {$bottom_row + 8.62 + 5.6}]
set bbox(ql1) [place $cell(ql) $left_column  $bottom_row]
set bbox(ql2) [place $cell(ql) $right_column $bottom_row]
set bbox(ql3) [place $cell(ql) $right_column $top_row]
set bbox(ql4) [place $cell(ql) $left_column  $top_row]

set height 0
foreach name [array names bbox] {set height [expr {max($height, [lindex $bbox($name) 3])}]}

# ------------------------------------------------------------------------------
# Trunks and ports
# ------------------------------------------------------------------------------

foreach net {VSS A VDD K B F} {
    set x $trunk($net)
    rect m3 [expr {$x - 0.4}] 0 [expr {$x + 0.4}] $height
    box values [expr {$x - 0.4}]um [expr {$height / 2}]um [expr {$x + 0.4}]um [expr {$height / 2 + 0.8}]um
    label $net c metal3
    set port [lsearch {VDD A VSS} $net]
    if {$port >= 0} {port make [expr {$port + 1}]}
}

# ------------------------------------------------------------------------------
# Resistors
# ------------------------------------------------------------------------------

# Contact pads sit 1 um beyond each end of a resistor body
foreach {name length top_net bottom_net} [list \
        rp $rp_length B   VSS \
        ri $ri_length VDD F   \
        rn $rn_length VDD A] {
    lassign [center $bbox($name)] cx cy
    set top    [expr {$cy + $length / 2.0 + 1.0}]
    set bottom [expr {$cy - $length / 2.0 - 1.0}]
    via1 $cx $top
    stub $cx $top $top_net
    via1 $cx $bottom
    stub $cx $bottom $bottom_net
}

# ------------------------------------------------------------------------------
# Ct and Cf
# ------------------------------------------------------------------------------

# Node A leaves Cf's metal 4 above the end of Ct's bottom-plate strip
set cf_right [lindex $bbox(cf) 2]
set y [expr {[lindex $bbox(ct) 3] + 6.0}]
rect m4 [expr {$cf_right - 1.0}] [expr {$y - 1.0}] [expr {$trunk(A) + 0.4}] [expr {$y + 1.0}]
via3 $trunk(A) [expr {$y - 0.5}]
via3 $trunk(A) [expr {$y + 0.5}]

# Node F leaves Cf's top plate on metal 5 and drops to its trunk
set y 10.0
rect m5 [expr {$cf_right - 2.0}] [expr {$y - 0.8}] [expr {$trunk(F) + 0.8}] [expr {$y + 0.8}]
rect m4 [expr {$trunk(F) - 0.6}] [expr {$y - 1.7}] [expr {$trunk(F) + 0.6}] [expr {$y + 0.6}]
via4 $trunk(F) $y
via3 $trunk(F) [expr {$y - 1.3}]

# ------------------------------------------------------------------------------
# Diode string
# ------------------------------------------------------------------------------

# Base tied to collector in each NPN. The kit cell's metal 1 has the
# collector ring from x 0.65 to 0.94, the base ring from 2.66 and the emitter
# centred at 4.31, and carries no labels.
set collector 0.795
set emitter   4.31
foreach stage $stages {
    foreach q $stage {
        lassign $bbox($q) x y
        rect m1 [expr {$x + 0.65}] [expr {$y + 6.0}] [expr {$x + 2.95}] [expr {$y + 6.4}]
        via1 [expr {$x + $collector}] [expr {$y + 7.5}]
        via1 [expr {$x + $emitter}] [expr {$y + 4.3}]
    }
}

# Each stage's pair in parallel, collectors at y + 7.5 and emitters at y + 4.3
foreach stage $stages {
    lassign $bbox([lindex $stage 0]) xa y
    lassign $bbox([lindex $stage 1]) xb
    path [list [expr {$xa + $collector}] [expr {$y + 7.5}] [expr {$xb + $collector}] [expr {$y + 7.5}]]
    path [list [expr {$xa + $emitter}] [expr {$y + 4.3}] [expr {$xb + $emitter}] [expr {$y + 4.3}]]
}

# Stage 1 feeds stage 2 round the right side, stage 2 feeds stage 3 round
# the left, so that the K and B leads cross neither
set x_right [expr {$x1 + 8.62 + 1.0}]
set x_left  [expr {$x0 - 1.0}]
set y1 [lindex $bbox(q1a) 1]
set y2 [lindex $bbox(q2a) 1]
set y3 [lindex $bbox(q3a) 1]
path [list [expr {$x1 + $emitter}] [expr {$y1 + 4.3}] $x_right [expr {$y1 + 4.3}] \
           $x_right [expr {$y2 + 7.5}] [expr {$x1 + $collector}] [expr {$y2 + 7.5}]]
path [list [expr {$x0 + $emitter}] [expr {$y2 + 4.3}] $x_left [expr {$y2 + 4.3}] \
           $x_left [expr {$y3 + 7.5}] [expr {$x0 + $collector}] [expr {$y3 + 7.5}]]

stub [expr {$x0 + $collector}] [expr {$y1 + 7.5}] K
stub [expr {$x0 + $emitter}] [expr {$y3 + 4.3}] B

# ------------------------------------------------------------------------------
# Mp, Mn, Mi and Mc
# ------------------------------------------------------------------------------

# The kit generator contacts every gate on its own, odd fingers at the top and
# even ones at the bottom. The outer fingers are dummies tied to the source.
proc mos_wire {bbox nf pitch width pad source drain} {
    lassign [center $bbox] cx cy half
    for {set k 0} {$k <= $nf} {incr k} {set stripe($k) [expr {$cx + ($k - $nf / 2.0) * $pitch}]}
    for {set f 0} {$f < $nf} {incr f} {set finger($f) [expr {$cx + ($f + 0.5 - $nf / 2.0) * $pitch}]}
    set last [expr {$nf - 1}]
    set inner [expr {$width / 2.0 - 0.1}]
    set ring  [expr {$width / 2.0 + 0.8}]
    set bus   [expr {min(1.0, $width / 4.0)}]

    # Source and drain buses, each stubbed from its stripe farthest from the
    # trunks. A net with no trunk gets a bus across the device instead.
    # Narrow fingers bring the buses closer to the centre.
    for {set k 0} {$k <= $nf} {incr k} {
        if {$k == 0 || $k == $nf || $k % 2 == 1} {
            via1 $stripe($k) [expr {$cy + $bus}]
        } else {
            via1 $stripe($k) [expr {$cy - $bus}]
        }
    }
    if {$::trunk(VSS) < $cx} {
        set far_source $nf
        set far_drain  [expr {$nf - 2}]
    } else {
        set far_source 0
        set far_drain  2
    }
    foreach {net y far} [list $source [expr {$cy + $bus}] $far_source $drain [expr {$cy - $bus}] $far_drain] {
        if {[info exists ::trunk($net)]} {
            stub $stripe($far) $y $net
        } else {
            path [list $stripe(0) $y $stripe($nf) $y]
        }
    }

    # Gate bars
    set top [expr {$cy + $pad}]
    set bottom [expr {$cy - $pad}]
    set left [expr {$cx - $half - 0.5}]
    set right [expr {$cx + $half + 0.5}]
    rect m1 [expr {$left - 0.13}] [expr {$top - 0.13}] [expr {$finger([expr {$nf - 3}]) + 0.145}] [expr {$top + 0.13}]
    rect m1 [expr {$finger(2) - 0.145}] [expr {$bottom - 0.13}] [expr {$right + 0.13}] [expr {$bottom + 0.13}]

    # Dummy gates to the outer stripes, the right one on to the guard ring
    # where the source is a rail
    rect m1 [expr {$stripe(0) - 0.115}] [expr {$bottom - 0.115}] [expr {$finger(0) + 0.145}] [expr {$bottom + 0.115}]
    rect m1 [expr {$stripe(0) - 0.115}] $bottom [expr {$stripe(0) + 0.115}] [expr {$cy - $inner}]
    rect m1 [expr {$finger($last) - 0.145}] [expr {$top - 0.115}] [expr {$stripe($nf) + 0.115}] [expr {$top + 0.115}]
    set reach [expr {$source in {VDD VSS} ? $ring : $pad + 0.115}]
    rect m1 [expr {$stripe($nf) - 0.115}] [expr {$cy + $inner}] [expr {$stripe($nf) + 0.115}] [expr {$cy + $reach}]

    # Gate bar ends, both outside the guard ring
    return [list $left $top $right $bottom]
}

foreach {x y} [mos_wire $bbox(mp) 26 0.54 5 2.82 VDD K] {
    via1 $x $y
    stub $x $y A
}
foreach {x y} [mos_wire $bbox(mn) 4 0.48 5 2.775 VSS A] {
    via1 $x $y
    stub $x $y B
}
foreach {x y} [mos_wire $bbox(mi) 6 0.48 4 2.275 VSS F] {
    via1 $x $y
    stub $x $y B
}

# Mc is diode-connected at the F trunk
foreach {x y} [mos_wire $bbox(mc) 4 0.48 2 1.32 VDD F] {
    via1 $x $y
    stub $x $y F
}

# ------------------------------------------------------------------------------
# Level path
# ------------------------------------------------------------------------------

# RL's segments are jumpered on metal 1 at alternate ends, 0.83 um apart as
# the generator sets them. VSS leaves the bottom of the first segment between
# the bottom stubs of Rp and Ri, and G the bottom of the last on metal 1.
lassign [center $bbox(rl)] cx cy
set rl_top    [expr {$cy + $rl_length / 2.0 + 1.0}]
set rl_bottom [expr {$cy - $rl_length / 2.0 - 1.0}]
set last [expr {$rl_segments - 1}]
for {set k 0} {$k < $rl_segments} {incr k} {
    set segment($k) [expr {$cx + ($k + 0.5 - $rl_segments / 2.0) * 0.83}]
}
for {set k 0} {$k < $last} {incr k} {
    set y [expr {$k % 2 == 0 ? $rl_top : $rl_bottom}]
    rect m1 [expr {$segment($k) - 0.125}] [expr {$y - 0.2}] \
            [expr {$segment([expr {$k + 1}]) + 0.125}] [expr {$y + 0.2}]
}
via1 $segment(0) $rl_bottom
stub $segment(0) $rl_bottom VSS

# Junction stack, base tied to collector as in the string. The 1 um cell's
# base ring ends at 5.96, so the tie sits 1 um lower than there.
foreach q {ql1 ql2 ql3 ql4} {
    lassign $bbox($q) x y
    rect m1 [expr {$x + 0.65}] [expr {$y + 5.0}] [expr {$x + 2.95}] [expr {$y + 5.4}]
    via1 [expr {$x + $emitter}] [expr {$y + 4.3}]
}

# VDD enters at the bottom right. The stages run up the right column, along
# the top row and down the left column to G at the bottom left.
set lower [expr {$bottom_row + 4.3}]
set upper [expr {$top_row + 4.3}]
via1 [expr {$right_column + 7.825}] $lower
stub [expr {$right_column + 7.825}] $lower VDD

via1 [expr {$right_column + $collector}] [expr {$top_row + 2.0}]
path [list [expr {$right_column + $emitter}] $lower [expr {$right_column + $emitter}] [expr {$top_row + 2.0}] \
           [expr {$right_column + $collector}] [expr {$top_row + 2.0}]]
via1 [expr {$left_column + 7.825}] $upper
path [list [expr {$right_column + $emitter}] $upper [expr {$left_column + 7.825}] $upper]
via1 [expr {$left_column + $collector}] [expr {$bottom_row + 6.5}]
path [list [expr {$left_column + $emitter}] $upper [expr {$left_column + $emitter}] [expr {$bottom_row + 6.5}] \
           [expr {$left_column + $collector}] [expr {$bottom_row + 6.5}]]

# Ms and Ml
foreach {x y} [mos_wire $bbox(ms) 10 0.48 4 2.275 M A] {
    via1 $x $y
    stub $x $y B
}
lassign [mos_wire $bbox(ml) 10 0.48 4 2.275 VSS M] ml_left ml_top ml_right ml_bottom
via1 $ml_left $ml_top
via1 $ml_right $ml_bottom

# Node M joins the two buses. Ms's n-tap ring has only local interconnect
# on its bottom edge, so it gets its own contact there, and is taken to VDD.
lassign [center $bbox(ms)] ms_x ms_y
lassign [center $bbox(ml)] ml_x
path [list $ml_x [expr {$ms_y + 1.0}] $ms_x [expr {$ms_y + 1.0}]]
set ring_y [expr {$ms_y - 2.83}]
rect mcon [expr {$ms_x - 0.085}] [expr {$ring_y - 0.085}] [expr {$ms_x + 0.085}] [expr {$ring_y + 0.085}]
rect m1 [expr {$ms_x - 0.2}] [expr {$ring_y - 0.22}] [expr {$ms_x + 0.2}] [expr {$ring_y + 0.22}]
via1 $ms_x $ring_y
stub $ms_x $ring_y VDD

# Node G runs up the gap right of RL on metal 1, under the stubs that cross
# there, to the bottom left emitter. It reaches Ml's gate bars on a metal 2
# bus below Ml. The wiring on G is kept short, because its capacitance
# against the 1 MOhm load slows the level path.
set x_g [expr {[lindex $bbox(rl) 2] + 1.0}]
set y_g [expr {[lindex $bbox(ml) 1] - 0.8}]
rect m1 [expr {$segment($last) - 0.125}] [expr {$rl_bottom - 0.2}] [expr {$x_g + 0.15}] [expr {$rl_bottom + 0.2}]
rect m1 [expr {$x_g - 0.15}] [expr {$rl_bottom - 0.2}] [expr {$x_g + 0.15}] $lower
foreach y [list $y_g $lower] {via1 $x_g $y}
path [list [expr {$left_column + $emitter}] $lower $x_g $lower]
path [list $x_g $y_g $ml_right $y_g $ml_right $ml_bottom]
path [list $ml_left $y_g $ml_left $ml_top]

# ------------------------------------------------------------------------------
# Output
# ------------------------------------------------------------------------------

select top cell
puts "abeclamp_detector: [format {%.2f x %.2f um} [expr {([lindex [box values] 2] - [lindex [box values] 0]) / 200.0}] [expr {([lindex [box values] 3] - [lindex [box values] 1]) / 200.0}]]"
gds write ../abeclamp_detector.gds
quit -noprompt
