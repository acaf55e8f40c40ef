# Acceptance of a DC operating point found from the nodesets of a power-up.
# ngspice falls back to gmin stepping, source stepping and at last a transient
# operating point when Newton iteration fails, and each can land on a state
# other than the power-up's, so the run's output must show none of them.

# output: what ngspice printed for the op run, with vref_v, det_v and vdda_v
# echoed as "name = number"; vref_powerup: VREF at the power-up's last point.
# Returns the list {vref_v det_v vdda_v}, or raises an error saying why the
# point is refused.
proc operating_point_check {output vref_powerup {tolerance 1e-3}} {
    foreach pattern {{gmin stepping} {source stepping} {Transient op}} {
        if {[string first [string tolower $pattern] [string tolower $output]] >= 0} {
            error "the operating point needed ngspice's fallback ($pattern), not Newton iteration alone"
        }
    }
    set values {}
    foreach name {vref_v det_v vdda_v} {
        set found [regexp -all -inline -line "^$name = (\\S+)$" $output]
        if {[llength $found] != 2 || ![string is double -strict [lindex $found 1]]} {
            error "no single number for $name in the operating point's output"
        }
        lappend values [lindex $found 1]
    }
    lassign $values vref det vdda
    if {![string is double -strict $vref_powerup]} {
        error "the power-up's VREF is not a number: $vref_powerup"
    }
    if {abs($vref - $vref_powerup) > $tolerance} {
        error [format "VREF %.5f V at the operating point, %.5f V at the end of the power-up" $vref $vref_powerup]
    }
    if {$det <= $vdda / 2} {
        error [format "start-up detector low at the operating point (%.3f V at VDDA %.3f V)" $det $vdda]
    }
    return $values
}
