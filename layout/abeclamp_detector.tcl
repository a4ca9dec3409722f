# ==============================================================================
# abeclamp_detector.tcl  Detector layout, coupling, feedback and diodes
# ==============================================================================

addpath $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_pr/mag
file mkdir build/layout/abeclamp_detector
cd build/layout/abeclamp_detector

# ------------------------------------------------------------------------------
# Helpers, all coordinates in um
# ------------------------------------------------------------------------------

proc rect {layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

proc via1 {x y} {rect via1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]}
proc via2 {x y} {rect via2 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]}
proc via3 {x y} {rect via3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]}

# Horizontal metal 2 run from x1 to a trunk, with the via at the trunk
proc stub {x1 y net} {
    set x2 $::trunk($net)
    rect m2 [expr {min($x1, $x2) - 0.2}] [expr {$y - 0.16}] [expr {max($x1, $x2) + 0.2}] [expr {$y + 0.16}]
    via2 $x2 $y
}

proc center {bbox} {
    lassign $bbox x1 y1 x2 y2
    return [list [expr {($x1 + $x2) / 2}] [expr {($y1 + $y2) / 2}] [expr {($x2 - $x1) / 2}]]
}

proc device {gencell params} {
    set defaults [sky130::${gencell}_defaults]
    return [magic::gencell_makecell sky130::$gencell {*}[dict merge $defaults $params]]
}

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

set rn_length 2.75

set cell(rn) [device sky130_fd_pr__res_high_po_0p35 [list w 0.35 l $rn_length]]
set cell(rp) [device sky130_fd_pr__res_high_po_0p35 {w 0.35 l 47.5 nx 2}]
# The generator limits a MIM to 30 um a side unless told otherwise. The single
# 52 um plate of the schematic passes both DRC decks.
set cell(ct) [device sky130_fd_pr__cap_mim_m3_1 {w 52 l 52 wmax 52 lmax 52}]
set cell(mp) [device sky130_fd_pr__pfet_01v8 {w 5 l 0.25 nf 26 viagt 100}]
set cell(mn) [device sky130_fd_pr__nfet_01v8 {w 5 l 0.18 nf 8 viagt 100}]
set cell(q)  sky130_fd_pr__rf_npn_05v5_W1p00L2p00

load abeclamp_detector -silent
box values 0 0 0 0

# ------------------------------------------------------------------------------
# Floorplan
# ------------------------------------------------------------------------------

# Rp and Rn on the left, their leads pass under the MIM to the trunks
set bbox(rp) [place $cell(rp) 0 0]
set bbox(rn) [place $cell(rn) [expr {[lindex $bbox(rp) 2] + 1.0}] 0]
set bbox(ct) [place $cell(ct) [expr {[lindex $bbox(rn) 2] + 1.5}] 0 180]

# Trunks on metal 3, the VSS trunk merges with the MIM bottom plate
set x [lindex $bbox(ct) 2]
foreach net {VSS A VDD K B} {
    set trunk($net) [expr {$x + 0.4}]
    set x [expr {$x + 1.6}]
}

# NPN row, then Mn and Mp above it
set string {q1 q2 q3}
set x0 [expr {$x + 2.0}]
set x $x0
foreach q $string {
    set bbox($q) [place $cell(q) $x 0]
    set x [expr {[lindex $bbox($q) 2] + 5.6}]
}
set bbox(mn) [place $cell(mn) [expr {$x0 + 2.0}] [expr {[lindex $bbox(q1) 3] + 2.5}]]
set bbox(mp) [place $cell(mp) [expr {$x0 + 2.0}] [expr {[lindex $bbox(mn) 3] + 1.5}]]

set height 0
foreach name [array names bbox] {set height [expr {max($height, [lindex $bbox($name) 3])}]}

# ------------------------------------------------------------------------------
# Trunks and ports
# ------------------------------------------------------------------------------

foreach net {VSS A VDD K B} {
    set x $trunk($net)
    rect m3 [expr {$x - 0.4}] 0 [expr {$x + 0.4}] $height
    box values [expr {$x - 0.4}]um [expr {$height / 2}]um [expr {$x + 0.4}]um [expr {$height / 2 + 0.8}]um
    label $net c metal3
    set port [lsearch {VDD A VSS} $net]
    if {$port >= 0} {port make [expr {$port + 1}]}
}

# ------------------------------------------------------------------------------
# Rp and Rn
# ------------------------------------------------------------------------------

# Contact pads sit 1 um beyond each end of a resistor body
# Rp is two straight segments joined at the top, B on the left, VSS on the right
lassign [center $bbox(rp)] cx cy
set top    [expr {$cy + 47.5 / 2 + 1.0}]
set bottom [expr {$cy - 47.5 / 2 - 1.0}]
rect m1 [expr {$cx - 0.54}] [expr {$top - 0.5}] [expr {$cx + 0.54}] [expr {$top + 0.5}]
via1 [expr {$cx - 0.415}] [expr {$bottom + 0.6}]
stub [expr {$cx - 0.415}] [expr {$bottom + 0.6}] B
via1 [expr {$cx + 0.415}] [expr {$bottom - 0.6}]
stub [expr {$cx + 0.415}] [expr {$bottom - 0.6}] VSS

lassign [center $bbox(rn)] cx cy
set top    [expr {$cy + $rn_length / 2.0 + 1.0}]
set bottom [expr {$cy - $rn_length / 2.0 - 1.0}]
via1 $cx $top
stub $cx $top VDD
via1 $cx $bottom
stub $cx $bottom A

# ------------------------------------------------------------------------------
# Ct
# ------------------------------------------------------------------------------

# Top plate led out on metal 4 over the VSS trunk to the A trunk
lassign [center $bbox(ct)] cx cy
rect m4 [expr {$cx + 25.5}] [expr {$cy - 1.0}] [expr {$trunk(A) + 0.4}] [expr {$cy + 1.0}]
via3 $trunk(A) [expr {$cy - 0.5}]
via3 $trunk(A) [expr {$cy + 0.5}]

# ------------------------------------------------------------------------------
# Diode string
# ------------------------------------------------------------------------------

# Base tied to collector in each NPN, emitter on to the next collector. The
# kit cell's metal 1 has the collector ring from x 0.65 to 0.94, the base ring
# from 2.66 and the emitter centred at 4.31, and carries no labels.
foreach q $string {
    set x [lindex $bbox($q) 0]
    rect m1 [expr {$x + 0.65}] 6.0 [expr {$x + 2.95}] 6.4
    via1 [expr {$x + 4.31}] 4.3
}
foreach q [lrange $string 0 end-1] next [lrange $string 1 end] {
    set x [lindex $bbox($q) 0]
    set x_next [lindex $bbox($next) 0]
    via1 [expr {$x_next + 0.795}] 4.3
    rect m2 [expr {$x + 4.2}] 4.14 [expr {$x_next + 0.9}] 4.46
}
set x [lindex $bbox([lindex $string 0]) 0]
via1 [expr {$x + 0.795}] 7.5
stub [expr {$x + 0.795}] 7.5 K
set x [lindex $bbox([lindex $string end]) 0]
via1 [expr {$x + 4.31}] 5.3
stub [expr {$x + 4.31}] 5.3 B

# ------------------------------------------------------------------------------
# Mp and Mn
# ------------------------------------------------------------------------------

# The kit generator contacts every gate on its own, odd fingers at the top and
# even ones at the bottom. The outer fingers are dummies tied to the source.
proc mos_wire {bbox nf pitch pad source drain} {
    lassign [center $bbox] cx cy half
    for {set k 0} {$k <= $nf} {incr k} {set stripe($k) [expr {$cx + ($k - $nf / 2.0) * $pitch}]}
    for {set f 0} {$f < $nf} {incr f} {set finger($f) [expr {$cx + ($f + 0.5 - $nf / 2.0) * $pitch}]}
    set last [expr {$nf - 1}]

    # Source and drain buses
    for {set k 0} {$k <= $nf} {incr k} {
        if {$k == 0 || $k == $nf || $k % 2 == 1} {
            via1 $stripe($k) [expr {$cy + 1.0}]
        } else {
            via1 $stripe($k) [expr {$cy - 1.0}]
        }
    }
    stub $stripe($nf) [expr {$cy + 1.0}] $source
    stub $stripe([expr {$nf - 2}]) [expr {$cy - 1.0}] $drain

    # Gate bars
    set top [expr {$cy + $pad}]
    set bottom [expr {$cy - $pad}]
    set left [expr {$cx - $half - 0.5}]
    set right [expr {$cx + $half + 0.5}]
    rect m1 [expr {$left - 0.13}] [expr {$top - 0.13}] [expr {$finger([expr {$nf - 3}]) + 0.145}] [expr {$top + 0.13}]
    rect m1 [expr {$finger(2) - 0.145}] [expr {$bottom - 0.13}] [expr {$right + 0.13}] [expr {$bottom + 0.13}]

    # Dummy gates to the outer stripes, the right one on to the guard ring
    rect m1 [expr {$stripe(0) - 0.115}] [expr {$bottom - 0.115}] [expr {$finger(0) + 0.145}] [expr {$bottom + 0.115}]
    rect m1 [expr {$stripe(0) - 0.115}] $bottom [expr {$stripe(0) + 0.115}] [expr {$cy - 2.4}]
    rect m1 [expr {$finger($last) - 0.145}] [expr {$top - 0.115}] [expr {$stripe($nf) + 0.115}] [expr {$top + 0.115}]
    rect m1 [expr {$stripe($nf) - 0.115}] [expr {$cy + 2.4}] [expr {$stripe($nf) + 0.115}] [expr {$cy + 3.3}]

    # Gate bar ends, both outside the guard ring
    return [list $left $top $right $bottom]
}

foreach {x y} [mos_wire $bbox(mp) 26 0.54 2.82 VDD K] {
    via1 $x $y
    stub $x $y A
}
foreach {x y} [mos_wire $bbox(mn) 8 0.48 2.775 VSS A] {
    via1 $x $y
    stub $x $y B
}

# ------------------------------------------------------------------------------
# Output
# ------------------------------------------------------------------------------

select top cell
puts "abeclamp_detector: [format {%.2f x %.2f um} [expr {([lindex [box values] 2] - [lindex [box values] 0]) / 200.0}] [expr {([lindex [box values] 3] - [lindex [box values] 1]) / 200.0}]]"
gds write ../abeclamp_detector.gds
quit -noprompt
