# ==============================================================================
# kit_resistance.tcl  Sheet and contact resistances from the kit
# ==============================================================================

# Sheet and contact resistances come from the extraction section of the
# kit's Magic technology file, in milliohms. Variant () is typical and
# (hrhc) is the high corner.
proc kit_resistance {variant} {
    set handle [open $::env(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.tech]
    set inside 0
    set active 0
    set figures [dict create]
    foreach line [split [read $handle] \n] {
        set line [string trim $line]
        if {$line eq "extract"} { set inside 1 }
        if {!$inside} continue
        if {$line eq "end"} break
        if {[regexp {^variants\s+(.*)$} $line -> list]} {
            set active [expr {$list eq "*" || [lsearch [split $list ,] $variant] >= 0}]
        } elseif {$active && [regexp {^(resist|contact)\s+\(?([^)/\s]+)\)?\S*\s+([0-9.]+)} $line -> kind types value]} {
            foreach type [split $types ,] { dict set figures $type [expr {$value / 1000.0}] }
        }
    }
    close $handle
    return $figures
}
