# ==============================================================================
# bigfet_array.tcl  PMOS BigFET array of both variants, straps and extraction
# ==============================================================================

# Sourced by abeclamp_bigfet.tcl and abeclamp33_bigfet.tcl, which set
# bigfet_cell (the cell's name), device (the kit generator), the finger
# length, the row and strip pitches, the strip and contact widths, the
# vertical place of the ring and the buses, and the layer names of the
# diffusion contact and of the p+ tap ring.

set layout_dir [file dirname [file normalize [info script]]]
file mkdir build/layout
cd build/layout

# Cells left by an earlier run would be loaded and drawn over, so they go first
file delete -force ${bigfet_cell}_row.mag $bigfet_cell.mag
drc off
snap internal

# ------------------------------------------------------------------------------
# Array and strap geometry (um)
# ------------------------------------------------------------------------------

set rows        10
set fingers     100
set width       5.0
set row_half    [expr {$fingers / 2 * $strip_pitch}]
set strip_x0    -$row_half
set band_gap    0.25
set band_x      [expr {$row_half + 0.3}]
set gate_bus    [list [expr {-$row_half - 1.6}] [expr {-$row_half - 1.2}]]
set ring_side   [list [expr {$row_half + 6.0}] [expr {$row_half + 7.0}]]
set bus_vss     [list [expr {$row_half + 2.5}] [expr {$row_half + 10.5}]]
set bus_vdd     [list [expr {$row_half + 12.5}] [expr {$row_half + 20.5}]]

# Cut border, size and space of each contact type, as the kit's GDS output
# style draws them
array set cut [list \
    $diff_contact {0.0 0.17 0.17}  $tap_contact {0.0 0.17 0.17}  mcon {0.0 0.17 0.19} \
    via1 {0.055 0.15 0.17}  via2 {0.04 0.2 0.2}  via3 {0.06 0.2 0.2}  via4 {0.19 0.8 0.8}]

proc um {value} { return [expr {round($value * 200)}] }

proc rect {layer x0 y0 x1 y1} {
    box values [um $x0] [um $y0] [um $x1] [um $y1]
    paint $layer
}

proc cuts_along {type span} {
    lassign $::cut($type) border size space
    set n [expr {int(floor(($span - 2 * $border + $space) / ($size + $space) + 1e-6))}]
    return [expr {max($n, 0)}]
}

# Paints a contact area and returns how many cuts it holds
proc contact {type x0 y0 x1 y1} {
    rect $type $x0 $y0 $x1 $y1
    return [expr {[cuts_along $type [expr {$x1 - $x0}]] * [cuts_along $type [expr {$y1 - $y0}]]}]
}

# ------------------------------------------------------------------------------
# Kit resistances
# ------------------------------------------------------------------------------

source [file join $layout_dir kit_resistance.tcl]

# ------------------------------------------------------------------------------
# Row of 100 fingers
# ------------------------------------------------------------------------------

# Strip 0 is a drain in the kit's generator, so the even strips (51, the
# outer ones) are taken as the VDD side and the odd strips (50) as VSS.
# The generator is asked for diffusion strips of strip_pitch less the
# length and draws one licon and one mcon column in each. Every inner strip
# is then widened to the columns that licon_half and mcon_half hold, as the
# variant's script says. The two outer strips keep one, because each serves
# a single finger.
load ${bigfet_cell}_row
sky130::${device}_draw [dict merge [sky130::${device}_defaults] \
    [list w $width l $length nf $fingers gate_to_diffcont [expr {($strip_pitch - $length) / 2}]]]

set half     [expr {$width / 2}]
set surround [dict get $sky130::ruleset diff_surround]
set li_over  [dict get $sky130::ruleset metal_surround]
set span     [expr {$width - 2 * $surround}]
set via1_top [expr {$half - 0.06}]
for {set strip 0} {$strip <= $fingers} {incr strip} {
    set x [expr {$strip_x0 + $strip * $strip_pitch}]
    if {$strip > 0 && $strip < $fingers} {
        rect li   [expr {$x - $mcon_half}] [expr {-$half + $surround - $li_over}] \
                  [expr {$x + $mcon_half}] [expr {$half - $surround + $li_over}]
        rect $diff_contact [expr {$x - $licon_half}] [expr {-$half + $surround}] \
                           [expr {$x + $licon_half}] [expr {$half - $surround}]
        rect mcon [expr {$x - $mcon_half}] [expr {-$half + $surround}] \
                  [expr {$x + $mcon_half}] [expr {$half - $surround}]
    }
    rect m1 [expr {$x - $strip_half}] -$half [expr {$x + $strip_half}] $half
    if {$strip % 2 == 0} {
        set via1_cuts [contact via1 [expr {$x - $via1_half}] $band_gap [expr {$x + $via1_half}] $via1_top]
    } else {
        contact via1 [expr {$x - $via1_half}] -$via1_top [expr {$x + $via1_half}] -$band_gap
    }
}
set licon_cuts [expr {[cuts_along $diff_contact [expr {2 * $licon_half}]] * [cuts_along $diff_contact $span]}]
set mcon_cuts  [expr {[cuts_along mcon [expr {2 * $mcon_half}]] * [cuts_along mcon $span]}]
set end_licons [cuts_along $diff_contact $span]
set end_mcons  [cuts_along mcon $span]

# Gate bars over the poly contacts, out to the gate bus
lassign $gate_bus gate_x0 gate_x1
rect m1 $gate_x0 [expr {$half + 0.205}] [expr {-$gate_x0}] [expr {$half + 0.435}]
rect m1 $gate_x0 [expr {-$half - 0.435}] [expr {-$gate_x0}] [expr {-$half - 0.205}]
save ${bigfet_cell}_row

# ------------------------------------------------------------------------------
# Rows
# ------------------------------------------------------------------------------

# Odd rows are flipped, so the facing halves of neighbouring rows are on the
# same net and share one strap band.
load $bigfet_cell
for {set row 0} {$row < $rows} {incr row} {
    set y [expr {$row * $row_pitch}]
    if {$row % 2} {
        getcell ${bigfet_cell}_row v child 0 0 parent 0 [um $y]
    } else {
        getcell ${bigfet_cell}_row child 0 0 parent 0 [um $y]
    }
}
set top_y [expr {($rows - 1) * $row_pitch}]

# ------------------------------------------------------------------------------
# Strap bands and end buses
# ------------------------------------------------------------------------------

lassign $bus_vss vss_x0 vss_x1
lassign $bus_vdd vdd_x0 vdd_x1
lassign $bus_y bus_y0 bus_y1

# Buses, metal 4 under metal 5, on both sides
set buses {}
foreach {x0 x1} [list $vss_x0 $vss_x1 $vdd_x0 $vdd_x1] {
    lappend buses -$x1 -$x0 $x0 $x1
}
foreach {x0 x1} $buses {
    rect m4 $x0 $bus_y0 $x1 $bus_y1
    rect m5 $x0 $bus_y0 $x1 $bus_y1
}

# Band 0 lies under row 0 and band 10 over row 9, each serving one row.
# Bands in between serve two rows. Even bands are VSS, odd bands VDD.
set bands {}
for {set band 0} {$band <= $rows} {incr band} {
    set y0 [expr {$band == 0 ? -$half - 1.0 : ($band - 1) * $row_pitch + $band_gap}]
    set y1 [expr {$band == $rows ? $top_y + $half + 1.0 : $band * $row_pitch - $band_gap}]
    set served [expr {($band == 0 || $band == $rows) ? 1 : 2}]
    if {$band % 2} {
        set net VDD
        lassign $bus_vdd bus_x0 bus_x1
    } else {
        set net VSS
        lassign $bus_vss bus_x0 bus_x1
    }
    rect m2 -$bus_x1 $y0 $bus_x1 $y1
    rect m3 -$bus_x1 $y0 $bus_x1 $y1
    set y0 [expr {$y0 + 0.05}]
    set y1 [expr {$y1 - 0.05}]
    set via2 [contact via2 [expr {-$band_x + 0.1}] $y0 [expr {$band_x - 0.1}] $y1]
    set via3 [expr {2 * [contact via3 [expr {$bus_x0 + 0.1}] $y0 [expr {$bus_x1 - 0.1}] $y1]}]
    contact via3 [expr {-$bus_x1 + 0.1}] $y0 [expr {-$bus_x0 - 0.1}] $y1
    lappend bands [list $net $served [expr {$y1 - $y0 + 0.1}] [expr {($bus_x0 + $bus_x1) / 2}] $via2 $via3]
}

foreach {x0 x1} $buses {
    contact via4 [expr {$x0 + 0.2}] [expr {$bus_y0 + 0.2}] [expr {$x1 - 0.2}] [expr {$bus_y1 - 0.2}]
}

# ------------------------------------------------------------------------------
# Gate bus, n-well tap and p+ guard ring
# ------------------------------------------------------------------------------

set gate_y0 [expr {-$half - 0.435}]
set gate_y1 [expr {$top_y + $half + 0.435}]
rect m1 $gate_x0 $gate_y0 $gate_x1 $gate_y1
rect m1 [expr {-$gate_x1}] $gate_y0 [expr {-$gate_x0}] $gate_y1

# The row rings are n-tap on local interconnect only; one metal 1 strip on
# the bottom ring carries the NW port.
set tap_y [expr {-$row_pitch / 2}]
rect m1 -20.06 [expr {$tap_y - 0.115}] 20.06 [expr {$tap_y + 0.115}]
rect mcon -20 [expr {$tap_y - 0.085}] 20 [expr {$tap_y + 0.085}]

lassign $ring_side ring_x0 ring_x1
lassign $ring_y ring_b0 ring_b1 ring_t0 ring_t1
foreach {x0 y0 x1 y1} [list -$ring_x1 $ring_b0 $ring_x1 $ring_b1  -$ring_x1 $ring_t0 $ring_x1 $ring_t1 \
                            -$ring_x1 $ring_b0 -$ring_x0 $ring_t1  $ring_x0 $ring_b0 $ring_x1 $ring_t1] {
    rect $tap_diff $x0 $y0 $x1 $y1
    rect li $x0 $y0 $x1 $y1
    rect m1 $x0 $y0 $x1 $y1
    rect $tap_contact [expr {$x0 + 0.2}] [expr {$y0 + 0.2}] [expr {$x1 - 0.2}] [expr {$y1 - 0.2}]
    rect mcon [expr {$x0 + 0.2}] [expr {$y0 + 0.2}] [expr {$x1 - 0.2}] [expr {$y1 - 0.2}]
}

# Ring to the VSS buses where they cross its top and bottom sides
foreach {y0 y1} [list $ring_b0 $ring_b1 $ring_t0 $ring_t1] {
    foreach {x0 x1} [list $vss_x0 $ring_x1 -$ring_x1 -$vss_x0] {
        rect m2 $x0 $y0 $x1 $y1
        rect m3 $x0 $y0 $x1 $y1
        foreach layer {via1 via2 via3} {
            rect $layer [expr {$x0 + 0.1}] [expr {$y0 + 0.1}] [expr {$x1 - 0.1}] [expr {$y1 - 0.1}]
        }
    }
}

# ------------------------------------------------------------------------------
# Ports
# ------------------------------------------------------------------------------

set index 1
foreach {name layer x0 y0 x1 y1} [list \
    VDD m5 $vdd_x0 $bus_y0 $vdd_x1 $bus_y1 \
    NW  m1 -20 [expr {$tap_y - 0.115}] 20 [expr {$tap_y + 0.115}] \
    A   m1 $gate_x0 $gate_y0 $gate_x1 $gate_y1 \
    VSS m5 $vss_x0 $bus_y0 $vss_x1 $bus_y1] {
    box values [um $x0] [um $y0] [um $x1] [um $y1]
    label $name c $layer
    port make $index
    incr index
}

select top cell
set bbox [box values]
puts [format "$bigfet_cell: %.2f x %.2f um" [expr {([lindex $bbox 2] - [lindex $bbox 0]) / 200.0}] \
    [expr {([lindex $bbox 3] - [lindex $bbox 1]) / 200.0}]]
save $bigfet_cell
gds write $bigfet_cell.gds

# ------------------------------------------------------------------------------
# Strap resistance
# ------------------------------------------------------------------------------

# Extraction is capacitance only, so the contacts, vias and straps of each
# side are summed here. Every finger of a side is in parallel, and its metal 1
# strip carries the far half of its current to its vias. Local interconnect
# only joins each licon to the mcon above it and is left out. A band is fed
# from both ends, so it adds R/12 under its evenly spread load, weighted by
# the square of its share of the side's current. The buses are taken as fed
# from both ends by the macro's supply rails.
proc parallel {a b} { return [expr {$a * $b / ($a + $b)}] }

# Cuts of one type on one side, outer strips included
proc side_cuts {net inner outer} {
    global rows fingers
    if {$net eq "VDD"} {
        return [expr {$rows * (($fingers / 2 - 1) * $inner + 2 * $outer)}]
    }
    return [expr {$rows * $fingers / 2 * $inner}]
}

proc strap_resistance {net figures} {
    global rows fingers width strip_half band_x bands bus_y
    set strips [expr {$rows * ($net eq "VDD" ? $fingers / 2 + 1 : $fingers / 2)}]
    set sheet_strap [parallel [dict get $figures allm2] [dict get $figures allm3]]
    set sheet_bus   [parallel [dict get $figures allm4] [dict get $figures allm5]]
    set part [dict create]

    dict set part licon [expr {[dict get $figures $::diff_contact] / [side_cuts $net $::licon_cuts $::end_licons]}]
    dict set part mcon  [expr {[dict get $figures mcon] / [side_cuts $net $::mcon_cuts $::end_mcons]}]
    dict set part m1    [expr {[dict get $figures allm1] * $width / 2 / (2 * $strip_half) / 3 / $strips}]
    dict set part via1  [expr {[dict get $figures m2c] / ($strips * $::via1_cuts)}]

    set strap 0.0
    set via2 0
    set via3 0
    foreach band $bands {
        lassign $band band_net served band_width bus_x band_via2 band_via3
        if {$band_net ne $net} continue
        set share [expr {double($served) / $rows}]
        set along [expr {$sheet_strap * 2 * $band_x / $band_width / 12}]
        set out   [expr {$sheet_strap * ($bus_x - $band_x) / $band_width / 2}]
        set strap [expr {$strap + $share * $share * ($along + $out)}]
        incr via2 $band_via2
        incr via3 $band_via3
    }
    dict set part via2  [expr {[dict get $figures m3c] / $via2}]
    dict set part strap $strap
    dict set part via3  [expr {[dict get $figures via3] / $via3}]

    set bus_x [expr {$net eq "VDD" ? $::bus_vdd : $::bus_vss}]
    set bus_width  [expr {[lindex $bus_x 1] - [lindex $bus_x 0]}]
    set bus_length [expr {[lindex $bus_y 1] - [lindex $bus_y 0]}]
    dict set part bus   [expr {$sheet_bus * $bus_length / $bus_width / 24}]
    dict set part via4  [expr {[dict get $figures via4] / (2 * $::via4_cuts)}]

    set total 0.0
    dict for {name value} $part { set total [expr {$total + $value}] }
    dict set part total $total
    return $part
}

set bus_width [expr {[lindex $bus_vss 1] - [lindex $bus_vss 0]}]
set via4_cuts [expr {[cuts_along via4 [expr {$bus_width - 0.4}]] * \
                     [cuts_along via4 [expr {[lindex $bus_y 1] - [lindex $bus_y 0] - 0.4}]]}]

foreach {corner variant} {typical () high (hrhc)} {
    set figures [kit_resistance $variant]
    foreach net {VDD VSS} {
        set part [strap_resistance $net $figures]
        set line [format "strap %-3s %-7s %.4f Ohm:" $net $corner [dict get $part total]]
        dict for {name value} $part {
            if {$name ne "total"} { append line [format " %s %.4f" $name $value] }
        }
        puts $line
    }
}
puts [format "cuts an inner strip: licon %d, mcon %d, via1 %d (outer strips: licon %d, mcon %d)" \
    $licon_cuts $mcon_cuts $via1_cuts $end_licons $end_mcons]
puts [format "licons a side: VDD %d, VSS %d" [side_cuts VDD $licon_cuts $end_licons] \
    [side_cuts VSS $licon_cuts $end_licons]]

# ------------------------------------------------------------------------------
# Merged extraction
# ------------------------------------------------------------------------------

# Capacitance only, flat, with the parallel fingers merged into one device
load $bigfet_cell
extract all
ext2spice format ngspice
ext2spice cthresh 0
ext2spice hierarchy off
ext2spice merge aggressive
ext2spice subcircuit top on
ext2spice -o $bigfet_cell.spice

quit -noprompt
