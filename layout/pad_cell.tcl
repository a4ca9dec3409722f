# ==============================================================================
# pad_cell.tcl  Sensor-input pad cell of both variants, diodes, Rsec and Msw
# ==============================================================================

# Sourced by abeclamp_pad.tcl and abeclamp33_pad.tcl, which set pad_cell (the
# cell's name) and msw_device (Msw's generator and sizes) and define
# draw_msw, Msw's wiring.

set layout_dir [file dirname [file normalize [info script]]]
addpath $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_pr/mag
# A cell saved by an earlier run would be loaded and painted over
file delete -force build/layout/$pad_cell
file mkdir build/layout/$pad_cell
cd build/layout/$pad_cell
snap internal

# ------------------------------------------------------------------------------
# Helpers, all coordinates in um
# ------------------------------------------------------------------------------

proc um {value} { return [expr {round($value * 200)}] }

proc rect {layer x0 y0 x1 y1} {
    box values [um $x0] [um $y0] [um $x1] [um $y1]
    paint $layer
}

# Cut border, size and space of each contact type, as the kit's GDS output
# style draws them
array set cut {
    licon {0.0   0.17 0.17}  mcon {0.0   0.17 0.19}  via1 {0.055 0.15 0.17}
    via2  {0.04  0.2  0.2}   via3 {0.06  0.2  0.2}
}

proc cuts_along {type span} {
    lassign $::cut($type) border size space
    set n [expr {int(floor(($span - 2 * $border + $space) / ($size + $space) + 1e-6))}]
    return [expr {max($n, 0)}]
}

proc cuts {type x0 y0 x1 y1} {
    return [expr {[cuts_along $type [expr {$x1 - $x0}]] * [cuts_along $type [expr {$y1 - $y0}]]}]
}

# Paints a contact area and adds its cuts to a terminal's tally
proc contact {type x0 y0 x1 y1 {terminal ""}} {
    rect $type $x0 $y0 $x1 $y1
    if {$terminal ne ""} { dict incr ::tally $terminal,$type [cuts $type $x0 $y0 $x1 $y1] }
}

# Via stack on one spot, from metal 1 (via1) up to metal 4 (via3)
proc stack {x y top {half 0.3}} {
    set layers {via1 m1 m2 via2 m2 m3 via3 m3 m4}
    foreach {via lower upper} [lrange $layers 0 [expr {3 * [lsearch {via1 via2 via3} $top] + 2}]] {
        rect $lower [expr {$x - $half - 0.06}] [expr {$y - $half - 0.06}] [expr {$x + $half + 0.06}] [expr {$y + $half + 0.06}]
        rect $upper [expr {$x - $half - 0.06}] [expr {$y - $half - 0.06}] [expr {$x + $half + 0.06}] [expr {$y + $half + 0.06}]
        rect $via [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
    }
}

# Horizontal metal 2 run from x to a trunk, with via2 at the trunk
proc stub {x y net} {
    set trunk $::trunk($net)
    rect m2 [expr {min($x, $trunk) - 0.35}] [expr {$y - 0.17}] [expr {max($x, $trunk) + 0.35}] [expr {$y + 0.17}]
    rect via2 [expr {$trunk - 0.15}] [expr {$y - 0.15}] [expr {$trunk + 0.15}] [expr {$y + 0.15}]
}

proc device {gencell params} {
    set defaults [sky130::${gencell}_defaults]
    return [magic::gencell_makecell sky130::$gencell {*}[dict merge $defaults $params]]
}

# The kit's generators draw each device centred on its own origin
proc place {cell x y} {
    getcell $cell child 0 0 parent [um $x] [um $y]
}

# ------------------------------------------------------------------------------
# Kit resistances
# ------------------------------------------------------------------------------

source [file join $layout_dir kit_resistance.tcl]

# ------------------------------------------------------------------------------
# Devices
# ------------------------------------------------------------------------------

set stripe_w     1.0
set stripe_l     50.0
set up_stripes   6
set down_stripes 8

set cell(up)   [device sky130_fd_pr__diode_pd2nw_05v5 [list w $stripe_w l $stripe_l nx $up_stripes]]
set cell(down) [device sky130_fd_pr__diode_pw2nd_05v5_nvt [list w $stripe_w l $stripe_l nx $down_stripes]]
set cell(rsec) [device sky130_fd_pr__res_high_po_0p35 {w 0.35 l 21.2}]
set cell(sup)  [device sky130_fd_pr__diode_pd2nw_05v5 {w 0.29 l 40 nx 8 doverlap 1}]
set cell(sdn)  [device sky130_fd_pr__diode_pw2nd_05v5_nvt {w 4.5 l 4.5}]
set cell(msw)  [device {*}$msw_device]

load $pad_cell -silent

# Stripe pitch and tap ring offset as the generators draw them: the ring is
# measured to its contact centre, and rings are spaced by the diffusion rule
# (0.28 um) in the up diode and 0.30 um in the native-threshold down diode.
set up_ring     [expr {($stripe_w + 0.17) / 2 + 0.28 + 0.06}]
set up_pitch    [expr {2 * $up_ring + 0.17 + 2 * 0.18 + 0.28}]
set down_ring   [expr {($stripe_w + 0.17) / 2 + 0.37 + 0.06}]
set down_pitch  [expr {2 * $down_ring + 0.29 + 2 * 0.18 + 0.30}]
set up_outer    [expr {(($up_stripes - 1) * $up_pitch + $up_pitch - 0.28 + 0.85) / 2}]
set up_outer_y  [expr {($stripe_l + 0.85 + 0.17 + 0.36 + 0.85) / 2}]

# ------------------------------------------------------------------------------
# Floorplan
# ------------------------------------------------------------------------------

# Left to right: VDD spine, up diode, PAD spine, down diode inside its
# n-well ring, VSS spine, then Rsec, the GATE trunk, the secondary up diode,
# the secondary down diode over Msw, and the VDD and A trunks.
set spine_w   3.0
set x_vdd     0.0
set x_up      [expr {$x_vdd + $spine_w / 2 + 1.0 + $up_outer + 0.2}]
set x_pad     [expr {$x_up + $up_outer + 0.2 + 1.0 + $spine_w / 2}]
set down_half [expr {($down_stripes - 1) * $down_pitch / 2 + $down_ring + 0.145}]
set well_gap  1.3
set well_w    1.2
set well_in   [expr {$down_half + 0.18 + $well_gap}]
set x_down    [expr {$x_pad + $spine_w / 2 + 1.0 + $well_in + $well_w}]
set x_vss     [expr {$x_down + $well_in + $well_w + 1.0 + $spine_w / 2}]
set x_rsec    [expr {$x_vss + $spine_w / 2 + 1.5}]
set x_gate    [expr {$x_rsec + 2.0}]
set x_sup     [expr {$x_gate + 1.0 + 5.6}]
set x_column  [expr {$x_sup + 5.6 + 4.0}]
set x_vdd2    [expr {$x_column + 4.0}]
set x_a       [expr {$x_vdd2 + 1.6}]

set y_sdn     10.0
set y_msw     -10.0
set y_rsec    -2.0

place $cell(up)   $x_up   0
place $cell(down) $x_down 0
place $cell(rsec) $x_rsec $y_rsec
place $cell(sup)  $x_sup  0
place $cell(sdn)  $x_column $y_sdn
place $cell(msw)  $x_column $y_msw

set tally [dict create]

# ------------------------------------------------------------------------------
# Primary diode fingers
# ------------------------------------------------------------------------------

# Every stripe gets a metal 2 finger over its whole length, and every tap
# ring segment between stripes one more on widened metal 1. Facing segments
# of neighbouring rings share one finger.
proc fingers {x0 count pitch ring stripe_net ring_net} {
    set half [expr {$::stripe_l / 2}]
    set stripes {}
    set segments {}
    for {set k 0} {$k < $count} {incr k} {
        set x [expr {$x0 + ($k - ($count - 1) / 2.0) * $pitch}]
        lappend stripes $x
        lappend segments [expr {$x - $ring}] [expr {$x + $ring}]
    }

    # Stripes
    foreach x $stripes {
        rect m2 [expr {$x - 0.47}] -$half [expr {$x + 0.47}] $half
        contact via1 [expr {$x - 0.42}] [expr {-$half + 0.08}] [expr {$x + 0.42}] [expr {$half - 0.08}] $stripe_net
    }

    # Ring segments, the outermost widened outward
    set groups {}
    set first [lindex $segments 0]
    set last [lindex $segments end]
    lappend groups [expr {$first - 0.28}] [expr {$first + 0.16}]
    foreach {left right} [lrange $segments 1 end-1] {
        lappend groups [expr {$left - 0.16}] [expr {$right + 0.16}]
    }
    lappend groups [expr {$last - 0.16}] [expr {$last + 0.28}]
    foreach x $segments {
        contact mcon [expr {$x - 0.085}] [expr {-$half + 0.1}] [expr {$x + 0.085}] [expr {$half - 0.1}] $ring_net
    }
    foreach {left right} $groups {
        rect m1 $left [expr {-$half - 0.3}] $right [expr {$half + 0.3}]
        rect m2 $left [expr {-$half - 0.3}] $right [expr {$half + 0.3}]
        contact via1 [expr {$left + 0.03}] [expr {-$half + 0.06}] [expr {$right - 0.03}] [expr {$half - 0.06}] $ring_net
    }
    return [list $stripes $groups]
}

# Metal 3 strips across a block, alternately on the stripes' and on the
# rings' net, each with via2 where it crosses a finger of its own net
set strips   16
set strip_h  [expr {$stripe_l / $strips}]

proc strips {stripes groups stripe_net stripe_x ring_net ring_x} {
    set half [expr {$::stripe_l / 2}]
    for {set k 0} {$k < $::strips} {incr k} {
        set y0 [expr {-$half + $k * $::strip_h + 0.2}]
        set y1 [expr {-$half + ($k + 1) * $::strip_h - 0.2}]
        if {$k % 2 == 0} {
            set xs [concat $stripe_x [lmap x $stripes {expr {$x - 0.47}}] [lmap x $stripes {expr {$x + 0.47}}]]
            rect m3 [tcl::mathfunc::min {*}$xs] $y0 [tcl::mathfunc::max {*}$xs] $y1
            foreach x $stripes {
                contact via2 [expr {$x - 0.37}] [expr {$y0 + 0.1}] [expr {$x + 0.37}] [expr {$y1 - 0.1}] $stripe_net
            }
        } else {
            set xs [concat $ring_x $groups]
            rect m3 [tcl::mathfunc::min {*}$xs] $y0 [tcl::mathfunc::max {*}$xs] $y1
            foreach {left right} $groups {
                contact via2 [expr {$left + 0.05}] [expr {$y0 + 0.1}] [expr {$right - 0.05}] [expr {$y1 - 0.1}] $ring_net
            }
        }
    }
}

# Up diode, anode on PAD and its tap rings on VDD
lassign [fingers $x_up $up_stripes $up_pitch $up_ring up_anode up_cathode] stripes groups
strips $stripes $groups up_anode $x_pad up_cathode $x_vdd

# Down diode, cathode on PAD and its tap rings on VSS
lassign [fingers $x_down $down_stripes $down_pitch $down_ring down_cathode down_anode] stripes groups
strips $stripes $groups down_cathode $x_pad down_anode $x_vss

# ------------------------------------------------------------------------------
# Outer guard rings
# ------------------------------------------------------------------------------

# The up diode's p+ ring from the generator, on VSS, is led out at its
# bottom to the VSS bus
set x0 [expr {$x_up - $up_outer}]
set x1 [expr {$x_up + $up_outer}]
set y0 [expr {-$up_outer_y}]
set y1 $up_outer_y
foreach {a b c d} [list $x0 $y0 $x1 $y0  $x0 $y1 $x1 $y1] {
    rect m1 [expr {$a - 0.115}] [expr {$b - 0.115}] [expr {$c + 0.115}] [expr {$d + 0.115}]
    rect mcon [expr {$a + 0.3}] [expr {$b - 0.085}] [expr {$c - 0.3}] [expr {$d + 0.085}]
}
foreach x [list $x0 $x1] {
    rect m1 [expr {$x - 0.115}] [expr {$y0 - 0.115}] [expr {$x + 0.115}] [expr {$y1 + 0.115}]
    rect mcon [expr {$x - 0.085}] [expr {$y0 + 0.3}] [expr {$x + 0.085}] [expr {$y1 - 0.3}]
}
set y_bus_vss [expr {$y0 - 0.4}]
rect m1 $x0 [expr {$y0 - 0.6}] $x1 $y0
foreach x [list [expr {$x_up - 2.5}] [expr {$x_up + 2.5}]] { stack $x $y_bus_vss via3 }

# The down diode's n-well ring on VDD, drawn here, led out at its top to the
# VDD bus
set x0 [expr {$x_down - $well_in - $well_w / 2}]
set x1 [expr {$x_down + $well_in + $well_w / 2}]
set well_y [expr {$stripe_l / 2 + 0.86 + 0.17 + 0.18 + $well_gap + $well_w / 2}]
set y0 [expr {-$well_y}]
set y1 $well_y
set h [expr {$well_w / 2}]
foreach {a b c d} [list $x0 $y0 $x1 $y0  $x0 $y1 $x1 $y1  $x0 $y0 $x0 $y1  $x1 $y0 $x1 $y1] {
    rect nwell [expr {$a - $h}] [expr {$b - $h}] [expr {$c + $h}] [expr {$d + $h}]
    rect nsd [expr {$a - 0.205}] [expr {$b - 0.205}] [expr {$c + 0.205}] [expr {$d + 0.205}]
    rect li [expr {$a - 0.085}] [expr {$b - 0.085}] [expr {$c + 0.085}] [expr {$d + 0.085}]
    rect m1 [expr {$a - 0.115}] [expr {$b - 0.115}] [expr {$c + 0.115}] [expr {$d + 0.115}]
}
foreach {a b c d} [list $x0 $y0 $x1 $y0  $x0 $y1 $x1 $y1] {
    rect nsc [expr {$a + 0.3}] [expr {$b - 0.085}] [expr {$c - 0.3}] [expr {$d + 0.085}]
    rect mcon [expr {$a + 0.3}] [expr {$b - 0.085}] [expr {$c - 0.3}] [expr {$d + 0.085}]
}
foreach x [list $x0 $x1] {
    rect nsc [expr {$x - 0.085}] [expr {$y0 + 0.3}] [expr {$x + 0.085}] [expr {$y1 - 0.3}]
    rect mcon [expr {$x - 0.085}] [expr {$y0 + 0.3}] [expr {$x + 0.085}] [expr {$y1 - 0.3}]
}
set y_bus_vdd [expr {$y1 + 0.4}]
rect m1 $x0 $y1 $x1 [expr {$y1 + 0.6}]
foreach x [list [expr {$x_down - 6.0}] $x_down [expr {$x_down + 6.0}]] { stack $x $y_bus_vdd via3 }

# ------------------------------------------------------------------------------
# Spines, trunks and buses
# ------------------------------------------------------------------------------

set top    [expr {$well_y + 1.2}]
set bottom [expr {-$top}]
set bus_h  [expr {$top - $up_outer_y + 0.2}]

rect m4 [expr {$x_vdd - $spine_w / 2}] [expr {$top - $bus_h}] [expr {$x_a + 0.6}] $top
rect m4 [expr {$x_vdd - $spine_w / 2}] $bottom [expr {$x_a + 0.6}] [expr {$bottom + $bus_h}]

foreach {net x y0 y1 bus} [list \
    VDD $x_vdd [expr {-$stripe_l / 2}] $top top \
    PAD $x_pad [expr {-$stripe_l / 2}] [expr {$stripe_l / 2}] {} \
    VSS $x_vss $bottom [expr {$stripe_l / 2}] bottom] {
    rect m3 [expr {$x - $spine_w / 2}] $y0 [expr {$x + $spine_w / 2}] $y1
    if {$bus eq "top"} {
        contact via3 [expr {$x - $spine_w / 2 + 0.1}] [expr {$top - $bus_h + 0.1}] [expr {$x + $spine_w / 2 - 0.1}] [expr {$top - 0.1}]
    } elseif {$bus eq "bottom"} {
        contact via3 [expr {$x - $spine_w / 2 + 0.1}] [expr {$bottom + 0.1}] [expr {$x + $spine_w / 2 - 0.1}] [expr {$bottom + $bus_h - 0.1}]
    }
    set trunk($net) $x
}

foreach {net x y0 y1} [list GATE $x_gate -22.0 22.0  VDD2 $x_vdd2 -22.0 $top  A $x_a -22.0 2.0] {
    rect m3 [expr {$x - 0.4}] $y0 [expr {$x + 0.4}] $y1
    set trunk($net) $x
}
contact via3 [expr {$x_vdd2 - 0.3}] [expr {$top - $bus_h + 0.1}] [expr {$x_vdd2 + 0.3}] [expr {$top - 0.1}]

# ------------------------------------------------------------------------------
# Rsec
# ------------------------------------------------------------------------------

# The generator's contact heads sit 10.545 to 12.65 um off the body's
# centre, PAD at the top and GATE at the bottom. PAD comes across the down
# diode on metal 4 from the PAD spine.
set y_head [expr {$y_rsec + 11.6}]
rect m1 [expr {$x_rsec - 0.16}] [expr {$y_head - 0.5}] [expr {$x_rsec + 0.16}] [expr {$y_head + 0.5}]
stack $x_rsec $y_head via3 0.2
rect m4 [expr {$x_pad - 0.6}] [expr {$y_head - 0.5}] [expr {$x_rsec + 0.3}] [expr {$y_head + 0.5}]
contact via3 [expr {$x_pad - 0.5}] [expr {$y_head - 0.4}] [expr {$x_pad + 0.5}] [expr {$y_head + 0.4}]

set y_foot [expr {$y_rsec - 11.6}]
rect m1 [expr {$x_rsec - 0.16}] [expr {$y_foot - 0.5}] [expr {$x_rsec + 0.16}] [expr {$y_foot + 0.5}]
rect via1 [expr {$x_rsec - 0.13}] [expr {$y_foot - 0.13}] [expr {$x_rsec + 0.13}] [expr {$y_foot + 0.13}]
stub $x_rsec $y_foot GATE

# Guard ring to VSS from its left side
set x_ring [expr {$x_rsec - 0.74}]
rect m1 [expr {$x_ring - 0.16}] [expr {$y_rsec - 3.0}] [expr {$x_ring + 0.16}] [expr {$y_rsec + 3.0}]
rect mcon [expr {$x_ring - 0.085}] [expr {$y_rsec - 2.8}] [expr {$x_ring + 0.085}] [expr {$y_rsec + 2.8}]
rect via1 [expr {$x_ring - 0.13}] [expr {$y_rsec - 0.13}] [expr {$x_ring + 0.13}] [expr {$y_rsec + 0.13}]
stub $x_ring $y_rsec VSS

# ------------------------------------------------------------------------------
# Secondary up diode
# ------------------------------------------------------------------------------

# Eight anodes joined on metal 2 across the middle, the shared n-well tap
# rings led out from their top side and the p+ ring from its bottom
set sup_pitch 1.14
for {set k 0} {$k < 8} {incr k} {
    set x [expr {$x_sup + ($k - 3.5) * $sup_pitch}]
    rect m1 [expr {$x - 0.16}] -0.3 [expr {$x + 0.16}] 0.3
    rect via1 [expr {$x - 0.13}] -0.13 [expr {$x + 0.13}] 0.13
}
stub [expr {$x_sup + 3.5 * $sup_pitch}] 0 GATE

set y_ring [expr {20.0 + 0.34 + 0.085}]
set x_edge [expr {4 * $sup_pitch + 0.085}]
rect m1 [expr {$x_sup - $x_edge}] [expr {$y_ring - 0.16}] [expr {$x_sup + $x_edge}] [expr {$y_ring + 0.16}]
rect mcon [expr {$x_sup - $x_edge + 0.3}] [expr {$y_ring - 0.085}] [expr {$x_sup + $x_edge - 0.3}] [expr {$y_ring + 0.085}]
rect via1 [expr {$x_sup + $x_edge - 0.5}] [expr {$y_ring - 0.13}] [expr {$x_sup + $x_edge - 0.24}] [expr {$y_ring + 0.13}]
stub [expr {$x_sup + $x_edge - 0.37}] $y_ring VDD2

set y_ring [expr {-20.0 - 0.34 - 0.085 - 0.69}]
set x_edge [expr {4 * $sup_pitch + 0.775}]
rect m1 [expr {$x_sup - $x_edge}] [expr {$y_ring - 0.16}] [expr {$x_sup + $x_edge}] [expr {$y_ring + 0.16}]
rect mcon [expr {$x_sup - $x_edge + 0.3}] [expr {$y_ring - 0.085}] [expr {$x_sup + $x_edge - 0.3}] [expr {$y_ring + 0.085}]
rect via1 [expr {$x_sup - $x_edge + 0.24}] [expr {$y_ring - 0.13}] [expr {$x_sup - $x_edge + 0.5}] [expr {$y_ring + 0.13}]
stub [expr {$x_sup - $x_edge + 0.37}] $y_ring VSS

# ------------------------------------------------------------------------------
# Secondary down diode
# ------------------------------------------------------------------------------

rect via1 [expr {$x_column - 1.5}] [expr {$y_sdn - 0.13}] [expr {$x_column + 1.5}] [expr {$y_sdn + 0.13}]
rect m2 [expr {$x_column - 1.6}] [expr {$y_sdn - 0.2}] [expr {$x_column + 1.6}] [expr {$y_sdn + 0.2}]
stub $x_column $y_sdn GATE

set y_ring [expr {$y_sdn - 2.25 - 0.37 - 0.06 - 0.085}]
rect m1 [expr {$x_column - 2.0}] [expr {$y_ring - 0.16}] [expr {$x_column + 2.0}] [expr {$y_ring + 0.16}]
rect mcon [expr {$x_column - 1.7}] [expr {$y_ring - 0.085}] [expr {$x_column + 1.7}] [expr {$y_ring + 0.085}]
rect via1 [expr {$x_column - 1.8}] [expr {$y_ring - 0.13}] [expr {$x_column - 1.54}] [expr {$y_ring + 0.13}]
stub [expr {$x_column - 1.67}] $y_ring VSS

# ------------------------------------------------------------------------------
# Msw
# ------------------------------------------------------------------------------

# The variant's script draws Msw's wiring, because the kit's 1.8 V and
# thick-oxide generators draw its strips, heads and tap ring differently.
draw_msw $x_column $y_msw

# ------------------------------------------------------------------------------
# Ports
# ------------------------------------------------------------------------------

set index 1
foreach {name x w} [list PAD $x_pad $spine_w  GATE $x_gate 0.8  VDD $x_vdd $spine_w  A $x_a 0.8  VSS $x_vss $spine_w] {
    box values [um [expr {$x - $w / 2}]] [um -1.0] [um [expr {$x + $w / 2}]] [um 1.0]
    label $name c metal3
    port make $index
    incr index
}

select top cell
set bbox [box values]
puts [format "$pad_cell: %.2f x %.2f um" [expr {([lindex $bbox 2] - [lindex $bbox 0]) / 200.0}] \
    [expr {([lindex $bbox 3] - [lindex $bbox 1]) / 200.0}]]
drc check
drc catchup
puts "$pad_cell: [drc listall count]"
foreach {why boxes} [drc listall why] {puts "    $why: [llength $boxes] [lrange $boxes 0 1]"}
save $pad_cell
gds write ../$pad_cell.gds

# ------------------------------------------------------------------------------
# Extraction
# ------------------------------------------------------------------------------

# Capacitance only, flat. Read back from the GDS, Magic leaves the cathodes
# of the native-threshold diodes off their nets, so the cell is extracted
# here from the drawn database.
flatten ${pad_cell}_flat
load ${pad_cell}_flat
extract all
ext2spice format ngspice
ext2spice cthresh 0
ext2spice hierarchy off
ext2spice subcircuit top on
ext2spice -o ../$pad_cell.spice

# The kit's diode lines scale area and perimeter for metres, while ext2spice
# writes microns, so both are scaled back here. Every diode gets rs_int=0, as
# in the schematic, because the model's default series resistance stalls the
# pad zap. The flat copy takes the cell's name.
set handle [open ../$pad_cell.spice]
set netlist [read $handle]
close $handle
set lines {}
foreach line [split $netlist \n] {
    if {[regexp {^(X\S+ .*diode\S*) perim=(\S+) area=(\S+)$} $line -> head perim area]} {
        set line [format "%s perim=%.6g area=%.6g rs_int=0" $head [expr {$perim / 1e6}] [expr {$area / 1e12}]]
    }
    lappend lines [string map [list ${pad_cell}_flat $pad_cell] $line]
}
set handle [open ../$pad_cell.spice w]
puts -nonewline $handle [join $lines \n]
close $handle

# ------------------------------------------------------------------------------
# Terminal resistance of the primary diodes
# ------------------------------------------------------------------------------

# Extraction is capacitance only and the kit's diodes are given rs_int=0, so
# the contacts and vias of each terminal are summed here. The generators'
# licons and mcons are counted from their rules, the rest as painted. Each
# terminal's cuts are taken in parallel. Metal, local interconnect and the
# well under the taps are left out.
proc stripe_cuts {type count} {
    set w [expr {$::stripe_w - 0.12}]
    set l [expr {$::stripe_l - 0.12}]
    return [expr {$count * [cuts_along $type $w] * [cuts_along $type $l]}]
}

proc ring_cuts {count ring spacing} {
    set gx [expr {2 * $ring}]
    set gy [expr {$::stripe_l + 2 * ($spacing + 0.06) + 0.17}]
    set sides [expr {2 * [cuts_along licon [expr {$gy - 0.79}]] + 2 * [cuts_along licon [expr {$gx - 0.79}]]}]
    return [expr {$count * $sides}]
}

dict set tally up_anode,licon     [stripe_cuts licon $up_stripes]
dict incr tally up_anode,mcon     [stripe_cuts mcon $up_stripes]
dict set tally up_cathode,licon   [ring_cuts $up_stripes $up_ring 0.28]
dict set tally down_cathode,licon [stripe_cuts licon $down_stripes]
dict incr tally down_cathode,mcon [stripe_cuts mcon $down_stripes]
dict set tally down_anode,licon   [ring_cuts $down_stripes $down_ring 0.37]

set contact_type {up_anode pdic up_cathode nsc down_cathode nndic down_anode mvpsc}
foreach {corner variant} {typical () high (hrhc)} {
    set figures [kit_resistance $variant]
    foreach terminal {up_anode up_cathode down_cathode down_anode} {
        set total 0.0
        set parts ""
        foreach {layer key} [list licon [dict get $contact_type $terminal] mcon mcon via1 m2c via2 m3c] {
            set count [expr {[dict exists $tally $terminal,$layer] ? [dict get $tally $terminal,$layer] : 0}]
            set value [expr {$count > 0 ? [dict get $figures $key] / $count : "Inf"}]
            set total [expr {$total + $value}]
            append parts [format " %s %.4f (%d)" $layer $value $count]
        }
        puts [format "terminal %-12s %-7s %.4f Ohm:%s" $terminal $corner $total $parts]
    }
}

quit -noprompt
