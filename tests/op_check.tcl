#!/usr/bin/env tclsh
# Known-answer tests of bench/op_check.tcl, which accepts the bandgap loop's
# operating point only from Newton iteration and on the power-up's state

set here [file dirname [file normalize [info script]]]
source [file join $here report.tcl]
source [file join $here .. bench op_check.tcl]
set misses [read_misses $here]

# VREF at the end of the power-up in every case
set vref_powerup 1.19316

# case, then the values returned or "error"
set cases {
    op_newton_above {1.19376 3.5598 3.59952}
    op_newton_below {1.19256 3.5598 3.59952}
    op_far_above error
    op_far_below error
    op_det_low error
    op_gmin error
    op_source error
    op_transient error
    op_no_det error
    op_garbled error
    op_twice error
    op_missing error
}

set failed 0
dict for {name expected} $cases {
    set path [file join $here cases $name.txt]
    incr failed [known_answer $name $expected {
        set handle [open $path]
        set output [read $handle]
        close $handle
        operating_point_check $output $vref_powerup
    } $misses]
}
puts "[dict size $cases] cases, $failed failed"
exit [expr {$failed > 0}]
