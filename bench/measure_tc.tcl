# Box-method drift of the held-code current over temperature

# Returns the drift in ppm/K and the mean current, from lists of temperatures
# and currents of equal length. A missing or garbled point is an error, and so
# is a mean current that is not positive.
proc box_drift {temps currents} {
    if {[llength $temps] < 2 || [llength $temps] != [llength $currents]} {
        error "[llength $temps] temperatures and [llength $currents] currents"
    }
    foreach value [concat $temps $currents] {
        if {![string is double -strict $value] || $value != $value} {
            error "not a number: $value"
        }
    }
    set span [expr {[tcl::mathfunc::max {*}$temps] - [tcl::mathfunc::min {*}$temps]}]
    set mean [expr {[tcl::mathop::+ {*}$currents] / double([llength $currents])}]
    if {$span <= 0 || $mean <= 0} {
        error "no drift over a span of $span K at a mean of $mean"
    }
    set spread [expr {[tcl::mathfunc::max {*}$currents] - [tcl::mathfunc::min {*}$currents]}]
    return [list [expr {$spread / $mean / $span * 1e6}] $mean]
}
