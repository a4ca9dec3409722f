# ==============================================================================
# abeclamp33_detector.tcl  3.3 V detector layout with its level path
# ==============================================================================

set layout_dir [file dirname [file normalize [info script]]]
addpath $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_pr/mag
file mkdir build/layout/abeclamp33_detector
cd build/layout/abeclamp33_detector

# ------------------------------------------------------------------------------
# Helpers, all coordinates in um
# ------------------------------------------------------------------------------

source [file join $layout_dir detector_procs.tcl]

# Width and height of a cell, read before the top cell is loaded
proc extent {cell} {
    load $cell -silent
    select top cell
    lassign [box values] x1 y1 x2 y2
    return [list [expr {($x2 - $x1) / 200.0}] [expr {($y2 - $y1) / 200.0}]]
}

# Place a cell with its lower-left corner at x, y and return its bounding box
proc place {cell x y {orient 0}} {
    box values ${x}um ${y}um ${x}um ${y}um
    # The reference corner is taken before rotation
    getcell $cell $orient child [expr {$orient == 180 ? "ur" : "ll"}]
    # A generated device's drawn extent reaches past the reference box that
    # getcell aligns, so the cell is moved until its drawn lower-left corner
    # is at x, y
    move to ${x}um ${y}um
    return [lmap value [box values] {expr {$value / 200.0}}]
}

# Series chain of an array of resistor segments, 0.83 um apart as the
# generator sets them, jumpered on metal 1 at alternate ends from a top
# jumper after the first segment. Returns the x of the first and last
# segments and the y of their free ends.
proc serpentine {bbox count length} {
    lassign [center $bbox] cx cy
    set top    [expr {$cy + $length / 2.0 + 1.0}]
    set bottom [expr {$cy - $length / 2.0 - 1.0}]
    for {set k 0} {$k < $count} {incr k} {
        set segment($k) [expr {$cx + ($k + 0.5 - $count / 2.0) * 0.83}]
    }
    set last [expr {$count - 1}]
    for {set k 0} {$k < $last} {incr k} {
        set y [expr {$k % 2 == 0 ? $top : $bottom}]
        rect m1 [expr {$segment($k) - 0.125}] [expr {$y - 0.2}] \
                [expr {$segment([expr {$k + 1}]) + 0.125}] [expr {$y + 0.2}]
    }
    return [list $segment(0) $bottom $segment($last) [expr {$last % 2 == 1 ? $bottom : $top}]]
}

# ------------------------------------------------------------------------------
# Devices
# ------------------------------------------------------------------------------

# Level path load, one 50 um segment a step of about 50 kOhm
set rl_segments 60

set rn_length   2.0
set ri_length   8
set rp_length   50
set rp_segments 3
set rl_length   50

# Rp's 150 um is drawn as three segments in series, which lvs merges, so
# that it spans the same height as RL.
set cell(rn) [device sky130_fd_pr__res_high_po_0p35 [list w 0.35 l $rn_length]]
set cell(ri) [device sky130_fd_pr__res_high_po_0p35 [list w 0.35 l $ri_length]]
set cell(rp) [device sky130_fd_pr__res_high_po_0p35 [list w 0.35 l $rp_length nx $rp_segments]]
set cell(rl) [device sky130_fd_pr__res_high_po_0p35 [list w 0.35 l $rl_length nx $rl_segments]]

# Ct's bottom-plate strip is set 0.8 um further out than the generator's own
# spacing, so that Cf's metal 4 keeps 1.2 um from it.
set cell(ct) [device sky130_fd_pr__cap_mim_m3_1 {w 50 l 50 wmax 50 lmax 50 end_spacing 2.0}]
set cell(cf) [device sky130_fd_pr__cap_mim_m3_2 {w 50 l 50 wmax 50 lmax 50}]

# Every thick-oxide device has a dummy finger at each end, tied to its source
set cell(mp) [device sky130_fd_pr__pfet_g5v0d10v5 {w 10 l 0.5 nf 22 viagt 100}]
set cell(mn) [device sky130_fd_pr__nfet_g5v0d10v5 {w 10 l 0.5 nf 4 viagt 100}]
set cell(mi) [device sky130_fd_pr__nfet_g5v0d10v5 {w 5 l 0.5 nf 6 viagt 100}]
set cell(ms) [device sky130_fd_pr__pfet_g5v0d10v5 {w 4 l 0.5 nf 10 viagt 100}]
set cell(ml) [device sky130_fd_pr__nfet_g5v0d10v5 {w 4 l 1 nf 10 viagt 100}]
set cell(mr) [device sky130_fd_pr__nfet_g5v0d10v5 {w 1 l 1 nf 4 viagt 100}]
set cell(q)  sky130_fd_pr__rf_npn_05v5_W1p00L2p00
set cell(ql) sky130_fd_pr__rf_npn_05v5_W1p00L1p00

lassign [extent $cell(cf)] cf_width
lassign [extent $cell(ml)] ml_width
lassign [extent $cell(mr)] mr_width mr_height
lassign [extent $cell(ct)] ct_width

load abeclamp33_detector -silent
box values 0 0 0 0

# ------------------------------------------------------------------------------
# Floorplan
# ------------------------------------------------------------------------------

# One row under the capacitors, left to right: RL, the level path's junction
# stack with Ml and Ms below it, then Rp, Ri and Rn. RL grows to the left
# with its segment count, and the capacitors stay over the row's right end,
# so node G, at RL's right end, stays under Ct's bottom plate. RL's VSS end
# may leave the capacitors or lie under Cf's overhang past Ct.
set bbox(rl) [place $cell(rl) 0.0 0.0]
set rl_right [lindex $bbox(rl) 2]

# Ml sits 2 um above Ms, which lines its drain bus up with Ms's source bus
# (node M). The junction stack, two columns of three, sits above them.
set level_left   [expr {$rl_right + 3.0}]
# Ms's A stub at that height keeps 0.2 um from Mi's VSS stub at the trunks.
set level_bottom [expr {[lindex $bbox(rl) 1] + 3.0}]
set bbox(ms) [place $cell(ms) [expr {$level_left + $ml_width + 2.0}] $level_bottom]
lassign [center $bbox(ms)] ms_x ms_y
set bbox(ml) [place $cell(ml) $level_left [expr {$ms_y + 2.0 - 3.29}]]

set left_column  $level_left
set right_column [expr {$left_column + 8.62 + 5.6}]
set bottom_row   [expr {[lindex $bbox(ml) 3] + 2.5}]
set rows {}
for {set k 0} {$k < 3} {incr k} {lappend rows [expr {$bottom_row + $k * (8.62 + 5.6)}]}
foreach {q column row} [list \
        ql1 $right_column 0  ql2 $right_column 1  ql3 $right_column 2 \
        ql4 $left_column  2  ql5 $left_column  1  ql6 $left_column  0] {
    set bbox($q) [place $cell(ql) $column [lindex $rows $row]]
}

# Rp spans RL's height. Ri and Rn hang from the top, each one 1.5 um lower
# than the one to its left, so that every lead passes above or below the
# resistors to its right, and the level path's leads pass below them.
set rp_left [expr {max($right_column + 8.62, [lindex $bbox(ms) 2]) + 2.0}]
set bbox(rp) [place $cell(rp) $rp_left [lindex $bbox(rl) 1]]
lassign [center $bbox(rp)] rp_x rp_y
set rp_top [expr {$rp_y + $rp_length / 2.0 + 1.0}]

# Mr sits above the junction stack, 2.5 um clear of its top row as Ml is of
# its bottom row. Its drain reaches G down the gap right of RL and its gate
# reaches B at Rp's top contact.
set mr_bottom [expr {max([lindex $rows 2] + 8.62 + 2.5, [lindex $bbox(rl) 3] - $mr_height)}]
set bbox(mr) [place $cell(mr) $level_left $mr_bottom]
set x [expr {[lindex $bbox(rp) 2] + 1.0}]
set y [expr {$rp_top - 1.5}]
foreach name {ri rn} {
    set length [set ${name}_length]
    set half [expr {$length / 2.0 + 2.91}]
    set bbox($name) [place $cell($name) $x [expr {$y - 1.0 - $length / 2.0 - $half}]]
    set x [expr {[lindex $bbox($name) 2] + 1.0}]
    set y [expr {$y - 1.5}]
}

# Cf is stacked over Ct. Ct's top plate and Cf's bottom plate are both node A
# on metal 4. Cf is turned so that its own bottom-plate strip is on the left,
# and its top plate (F) leaves on metal 5 to the right. The two plates are
# the same size and lie exactly one over the other: the kit forbids Cf's
# plate edge to cross Ct's top-plate contacts, which end 0.3 um inside Ct's
# plate on every side. Cf's plate starts 3.2 um right of its drawn left edge
# and 0.405 um above its bottom, Ct's 0.2 um inside on both.
set ct_right [expr {max($x, 2.13 + $cf_width)}]
set ct_bottom 1.0
set bbox(ct) [place $cell(ct) [expr {$ct_right - $ct_width}] $ct_bottom]
set bbox(cf) [place $cell(cf) [expr {[lindex $bbox(ct) 0] - 3.0}] [expr {$ct_bottom - 0.205}] 180]

# Trunks on metal 3, the VSS trunk merges with Ct's bottom plate
set x $ct_right
foreach net {VSS A VDD K B F} {
    set trunk($net) [expr {$x + 0.4}]
    set x [expr {$x + 1.6}]
}

# Holding string right of the trunks, three columns of two with K at the top
# left. Mi fills the free place at the bottom left, with its upper gate bar on
# the row of the last stage's emitter (node B). Mn and Mp sit above.
set x0 [expr {$x + 3.0}]
set columns [list $x0 [expr {$x0 + 8.62 + 5.6}] [expr {$x0 + 2 * (8.62 + 5.6)}]]
set yb 2.4
set yt [expr {$yb + 9.62 + 5.6}]
foreach {q column y} [list q1 0 $yt  q2 1 $yt  q3 2 $yt  q4 2 $yb  q5 1 $yb] {
    set bbox($q) [place $cell(q) [lindex $columns $column] $y]
}
set bbox(mi) [place $cell(mi) $x0 [expr {$yb + 4.3 - 2.775 - 3.79}]]
set bbox(mn) [place $cell(mn) [expr {$x0 + 1.0}] [expr {$yt + 9.62 + 2.5}]]
set bbox(mp) [place $cell(mp) [expr {$x0 + 1.0}] [expr {[lindex $bbox(mn) 3] + 1.5}]]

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

# Rp runs from B at the top of its last segment to VSS at the bottom of its
# first, which RL's VSS lead passes through
lassign [serpentine $bbox(rp) $rp_segments $rp_length] first rp_bottom final final_y
set rp_final $final
via1 $first $rp_bottom
via1 $final $final_y
stub $final $final_y B

# Contact pads sit 1 um beyond each end of a resistor body
foreach {name length top_net bottom_net} [list \
        ri $ri_length VDD F \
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

# Node A leaves Cf's metal 4 1.2 um above the end of Ct's bottom-plate strip,
# up a 1 um riser from the top right corner of Cf's plate
set cf_right [lindex $bbox(cf) 2]
set y [expr {[lindex $bbox(ct) 3] - 0.06 + 1.2 + 1.0}]
rect m4 [expr {$cf_right - 1.0}] [expr {[lindex $bbox(cf) 3] - 1.0}] $cf_right $y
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
# collector ring from x 0.65 to 0.94 and from 7.68 to 7.97, the base ring
# from 2.66 and the emitter centred at 4.31, and carries no labels.
set collector 0.795
set far_side  7.825
set emitter   4.31
foreach q {q1 q2 q3 q4 q5} {
    lassign $bbox($q) x y
    rect m1 [expr {$x + 0.65}] [expr {$y + 6.0}] [expr {$x + 2.95}] [expr {$y + 6.4}]
    via1 [expr {$x + $emitter}] [expr {$y + 4.3}]
}

# Stages run right along the top row, down the right column and back left
# along the bottom row, each emitter into the next collector
lassign $columns c0 c1 c2
foreach {from to} [list $c0 $c1 $c1 $c2] {
    via1 [expr {$to + $collector}] [expr {$yt + 4.3}]
    path [list [expr {$from + $emitter}] [expr {$yt + 4.3}] [expr {$to + $collector}] [expr {$yt + 4.3}]]
}
via1 [expr {$c2 + $far_side}] [expr {$yb + 7.5}]
path [list [expr {$c2 + $emitter}] [expr {$yt + 4.3}] [expr {$c2 + $emitter}] [expr {$yb + 7.5}] \
           [expr {$c2 + $far_side}] [expr {$yb + 7.5}]]
via1 [expr {$c1 + $far_side}] [expr {$yb + 4.3}]
path [list [expr {$c2 + $emitter}] [expr {$yb + 4.3}] [expr {$c1 + $far_side}] [expr {$yb + 4.3}]]

via1 [expr {$c0 + $collector}] [expr {$yt + 7.5}]
stub [expr {$c0 + $collector}] [expr {$yt + 7.5}] K
stub [expr {$c1 + $emitter}] [expr {$yb + 4.3}] B

# ------------------------------------------------------------------------------
# Mp, Mn, Mi, Ms and Ml
# ------------------------------------------------------------------------------

# The kit generator contacts every gate at both ends on metal 1. The gate
# bars are metal 2 with a via on each active finger, because a metal 1 bar
# would join the dummies' contacts. The outer fingers are dummies tied to the
# source.
proc mos_wire {bbox nf width pad source drain {length 0.5} {local {}}} {
    set pitch [expr {$length + 0.29}]
    lassign [center $bbox] cx cy half
    for {set k 0} {$k <= $nf} {incr k} {set stripe($k) [expr {$cx + ($k - $nf / 2.0) * $pitch}]}
    for {set f 0} {$f < $nf} {incr f} {set finger($f) [expr {$cx + ($f + 0.5 - $nf / 2.0) * $pitch}]}
    set last [expr {$nf - 1}]
    set inner [expr {$width / 2.0 - 0.1}]
    set ring  [expr {$pad + 0.69}]
    set bus   [expr {min(1.0, $width / 4.0)}]

    # Source and drain buses, each stubbed from its stripe farthest from the
    # trunks. A net with no trunk gets a bus across the device instead.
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
        if {[info exists ::trunk($net)] && $net ni $local} {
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
    for {set f 1} {$f < $last} {incr f} {
        via1 $finger($f) $top
        via1 $finger($f) $bottom
    }
    path [list $left $top $finger([expr {$nf - 2}]) $top]
    path [list $finger(1) $bottom $right $bottom]

    # Dummy gates to the outer stripes, the right one on to the guard ring
    # where the source is a rail
    rect m1 [expr {$stripe(0) - 0.115}] [expr {$bottom - 0.115}] [expr {$finger(0) + 0.23}] [expr {$bottom + 0.115}]
    rect m1 [expr {$stripe(0) - 0.115}] $bottom [expr {$stripe(0) + 0.115}] [expr {$cy - $inner}]
    rect m1 [expr {$finger($last) - 0.23}] [expr {$top - 0.115}] [expr {$stripe($nf) + 0.115}] [expr {$top + 0.115}]
    set reach [expr {$source in {VDD VSS} ? $ring : $pad + 0.115}]
    rect m1 [expr {$stripe($nf) - 0.115}] [expr {$cy + $inner}] [expr {$stripe($nf) + 0.115}] [expr {$cy + $reach}]

    # Gate bar ends, both outside the guard ring
    return [list $left $top $right $bottom]
}

foreach {x y} [mos_wire $bbox(mp) 22 10 5.32 VDD K] {
    stub $x $y A
}
foreach {x y} [mos_wire $bbox(mn) 4 10 5.275 VSS A] {
    stub $x $y B
}
foreach {x y} [mos_wire $bbox(mi) 6 5 2.775 VSS F] {
    stub $x $y B
}
foreach {x y} [mos_wire $bbox(ms) 10 4 2.32 M A] {
    stub $x $y B
}
lassign [mos_wire $bbox(ml) 10 4 2.275 VSS M 1.0] ml_left ml_top ml_right ml_bottom

# Mr's source bus runs right past its guard ring and drops on metal 3 to
# Ct's bottom plate, which is VSS. Its drain bus runs left to G, and its gate
# leaves the bottom bar's right end and steps down to B at Rp's top contact.
lassign [mos_wire $bbox(mr) 4 1 0.775 VSS G 1.0 VSS] mr_left mr_top mr_right mr_bottom_bar
lassign [center $bbox(mr)] mr_x mr_y
set mr_drain [expr {$mr_y - 0.25}]
set x_jog [expr {[lindex $bbox(mr) 2] + 1.0}]
path [list $mr_right $mr_bottom_bar $x_jog $mr_bottom_bar $x_jog $rp_top $rp_final $rp_top]
set x_vss [expr {[lindex $bbox(mr) 2] + 0.5}]
path [list $mr_x [expr {$mr_y + 0.25}] $x_vss [expr {$mr_y + 0.25}]]
via2 $x_vss [expr {$mr_y + 0.25}]
rect m3 [expr {$x_vss - 0.3}] [expr {[lindex $bbox(ct) 3] - 1.0}] [expr {$x_vss + 0.3}] [expr {$mr_y + 0.45}]

# Node M joins the two buses. Ms's n-tap ring has only local interconnect
# on its bottom edge, so it gets its own contact there, and is taken to VDD.
lassign [center $bbox(ml)] ml_x
path [list $ml_x [expr {$ms_y + 1.0}] $ms_x [expr {$ms_y + 1.0}]]
set ring_y [expr {$ms_y - 3.01}]
rect mcon [expr {$ms_x - 0.085}] [expr {$ring_y - 0.085}] [expr {$ms_x + 0.085}] [expr {$ring_y + 0.085}]
rect m1 [expr {$ms_x - 0.2}] [expr {$ring_y - 0.22}] [expr {$ms_x + 0.2}] [expr {$ring_y + 0.22}]
via1 $ms_x $ring_y
stub $ms_x $ring_y VDD

# ------------------------------------------------------------------------------
# Level path
# ------------------------------------------------------------------------------

# RL's first segment is the VSS end, and its lead runs along the bottom
# through Rp's VSS end to the trunk
lassign [serpentine $bbox(rl) $rl_segments $rl_length] first rl_bottom final final_y
via1 $first $rl_bottom
stub $first $rl_bottom VSS

# Junction stack, base tied to collector as in the string. The 1 um cell's
# base ring ends at 5.96, so the tie sits 1 um lower than there.
foreach q {ql1 ql2 ql3 ql4 ql5 ql6} {
    lassign $bbox($q) x y
    rect m1 [expr {$x + 0.65}] [expr {$y + 5.0}] [expr {$x + 2.95}] [expr {$y + 5.4}]
    via1 [expr {$x + $emitter}] [expr {$y + 4.3}]
}

# VDD enters at the bottom right. The stages run up the right column, across
# the top and down the left column to G at the bottom left.
lassign $rows row0 row1 row2
set lower [expr {$row0 + 4.3}]
via1 [expr {$right_column + $far_side}] $lower
stub [expr {$right_column + $far_side}] $lower VDD
foreach {from to} [list $row0 $row1 $row1 $row2] {
    via1 [expr {$right_column + $collector}] [expr {$to + 2.0}]
    path [list [expr {$right_column + $emitter}] [expr {$from + 4.3}] [expr {$right_column + $emitter}] [expr {$to + 2.0}] \
               [expr {$right_column + $collector}] [expr {$to + 2.0}]]
}
via1 [expr {$left_column + $far_side}] [expr {$row2 + 4.3}]
path [list [expr {$right_column + $emitter}] [expr {$row2 + 4.3}] [expr {$left_column + $far_side}] [expr {$row2 + 4.3}]]
foreach {from to} [list $row2 $row1 $row1 $row0] {
    via1 [expr {$left_column + $collector}] [expr {$to + 6.5}]
    path [list [expr {$left_column + $emitter}] [expr {$from + 4.3}] [expr {$left_column + $emitter}] [expr {$to + 6.5}] \
               [expr {$left_column + $collector}] [expr {$to + 6.5}]]
}

# Node G runs in the gap right of RL on metal 1, from the free end of RL's
# last segment (at the top for an odd count) to the bottom left emitter. It
# reaches Ml's gate bars on a metal 2 bus below Ml. The wiring on G is kept
# short, because its capacitance against the 1 MOhm load slows the level
# path.
set x_g [expr {$rl_right + 1.0}]
set y_g [expr {[lindex $bbox(ml) 1] - 0.8}]
rect m1 [expr {$final - 0.125}] [expr {$final_y - 0.2}] [expr {$x_g + 0.15}] [expr {$final_y + 0.2}]
rect m1 [expr {$x_g - 0.15}] [expr {min($final_y - 0.2, $y_g - 0.2)}] [expr {$x_g + 0.15}] [expr {max($final_y + 0.2, $mr_drain + 0.2)}]
foreach y [list $y_g $lower $mr_drain] {via1 $x_g $y}
path [list $x_g $mr_drain $mr_x $mr_drain]
path [list [expr {$left_column + $emitter}] $lower $x_g $lower]
path [list $x_g $y_g $ml_right $y_g $ml_right $ml_bottom]
path [list $ml_left $y_g $ml_left $ml_top]

# ------------------------------------------------------------------------------
# Output
# ------------------------------------------------------------------------------

select top cell
puts "abeclamp33_detector: [format {%.2f x %.2f um} [expr {([lindex [box values] 2] - [lindex [box values] 0]) / 200.0}] [expr {([lindex [box values] 3] - [lindex [box values] 1]) / 200.0}]], $rl_segments load segments"
gds write ../abeclamp33_detector.gds
quit -noprompt
