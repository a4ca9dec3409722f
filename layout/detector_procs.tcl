# ==============================================================================
# detector_procs.tcl  Drawing helpers of both detectors, coordinates in um
# ==============================================================================

# Sourced by abeclamp_detector.tcl and abeclamp33_detector.tcl. A script
# that uses stub sets the array trunk, the x of each net's metal 3 trunk.

proc rect {layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

proc via1 {x y} {rect via1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]}
proc via2 {x y} {rect via2 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]}
proc via3 {x y} {rect via3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]}
proc via4 {x y} {rect via4 [expr {$x - 0.6}] [expr {$y - 0.6}] [expr {$x + 0.6}] [expr {$y + 0.6}]}

# Horizontal metal 2 run from x1 to a trunk, with the via at the trunk
proc stub {x1 y net} {
    set x2 $::trunk($net)
    rect m2 [expr {min($x1, $x2) - 0.2}] [expr {$y - 0.16}] [expr {max($x1, $x2) + 0.2}] [expr {$y + 0.16}]
    via2 $x2 $y
}

# Metal 2 path through a list of x y points
proc path {points} {
    foreach {x1 y1} [lrange $points 0 end-2] {x2 y2} [lrange $points 2 end] {
        if {$x2 eq ""} break
        rect m2 [expr {min($x1, $x2) - 0.16}] [expr {min($y1, $y2) - 0.16}] \
                [expr {max($x1, $x2) + 0.16}] [expr {max($y1, $y2) + 0.16}]
    }
}

proc center {bbox} {
    lassign $bbox x1 y1 x2 y2
    return [list [expr {($x1 + $x2) / 2}] [expr {($y1 + $y2) / 2}] [expr {($x2 - $x1) / 2}]]
}

proc device {gencell params} {
    set defaults [sky130::${gencell}_defaults]
    return [magic::gencell_makecell sky130::$gencell {*}[dict merge $defaults $params]]
}
