#!/usr/bin/env tclsh
# Known-answer tests of the procedures of the held-code command benches
# (bench/held_op.tcl, bench/measure_tc.tcl)

set here [file dirname [file normalize [info script]]]
source [file join $here report.tcl]
source [file join $here .. bench held_op.tcl]
source [file join $here .. bench measure_tc.tcl]
set misses [read_misses $here]

proc read_case {name} {
    set handle [open [file join $::here cases $name]]
    set text [read $handle]
    close $handle
    return $text
}

# the 11 temperatures of the tempco bench
set grid {-40 -27.5 -15 -2.5 10 22.5 35 47.5 60 72.5 85}

proc drift_over_sweep {currents} {
    lassign [box_drift $::grid $currents] tc_ppm mean
    return [list [format %.4f $tc_ppm] [format %.5f $mean]]
}

set voltages_a {xdut.vref 1.2 rext 1.1 xdut.gate 2.0}
set voltages_b {xdut.vref 1.2004 rext 1.097 xdut.gate 2.0}
# the trim lines of the reset code: line 5 high, the others low
set voltages_reset {xdut.vref 1.2 xdut.xsense_resistor.s1 0.5 xdut.xlu_rep_en.node_a 0
    trim0 0 xdut.xlu_trim0.node_a 3.3 xdut.trim0 0 xdut.trim_b0 3.3
    trim3 0 xdut.xlu_trim3.node_a 3.29 xdut.trim3 0.01 xdut.trim_b3 3.28
    trim5 1.2 xdut.xlu_trim5.node_a 0 xdut.trim5 3.3 xdut.trim_b5 0}

# a stand-in comparison for the search: above for every code up to a threshold
proc above_up_to {threshold code} {
    return [expr {$code <= $threshold}]
}

# case, then the call and the result expected or "error"
set cases {
    tc_rising {drift_over_sweep {9.933 9.9455 9.958 9.9705 9.983 9.9955 10.008 10.0205 10.033 10.0455 10.058}}
        {100.0450 9.99550}
    tc_falling {drift_over_sweep {10.067 10.0545 10.042 10.0295 10.017 10.0045 9.992 9.9795 9.967 9.9545 9.942}}
        {99.9550 10.00450}
    tc_peak {drift_over_sweep {9.95531061 9.97038546 9.98239106 9.99130507 9.99711083 9.9997975
        9.99936004 9.99579927 9.98912185 9.97934027 9.96647279}}
        {35.6458 9.98422}
    tc_point_missing {drift_over_sweep {10.0 10.1 10.2 10.3 10.4 10.5 10.6 10.7 10.8 10.9}} error
    tc_garbled {drift_over_sweep {10.0 10.1 10.2 10.3 10.4 nan 10.6 10.7 10.8 10.9 11.0}} error
    tc_no_current {drift_over_sweep {0 0 0 0 0 0 0 0 0 0 0}} error
    tc_reversed_current {drift_over_sweep {-10.0 -10.1 -10.2 -10.3 -10.4 -10.5 -10.6 -10.7 -10.8 -10.9 -11.0}} error
    tc_one_point {box_drift {27} {10.0}} error
    order_room {sweep_order $grid 27} {5 -1 4 5 3 4 2 3 1 2 0 1 6 5 7 6 8 7 9 8 10 9}
    order_cold {sweep_order $grid -40} {0 -1 1 0 2 1 3 2 4 3 5 4 6 5 7 6 8 7 9 8 10 9}
    order_hot {sweep_order $grid 85} {10 -1 9 10 8 9 7 8 6 7 5 6 4 5 3 4 2 3 1 2 0 1}
    order_garbled_corner {sweep_order $grid warm} error
    order_garbled_grid {sweep_order {-40 x 85} 27} error
    order_no_grid {sweep_order {} 27} error
    difference_forward {format %.6f [largest_difference $voltages_a $voltages_b {xdut.vref rext xdut.gate}]} 0.003000
    difference_backward {format %.6f [largest_difference $voltages_b $voltages_a {xdut.vref rext xdut.gate}]} 0.003000
    difference_missing {largest_difference $voltages_a $voltages_b {xdut.vref xdut.sense}} error
    code_voltages_9 {code_voltages $voltages_reset 9}
        {xdut.vref 1.2 xdut.xlu_rep_en.node_a 0
         trim0 1.2 xdut.xlu_trim0.node_a 0 xdut.trim0 3.3 xdut.trim_b0 0
         trim3 1.2 xdut.xlu_trim3.node_a 0 xdut.trim3 3.3 xdut.trim_b3 0
         trim5 0 xdut.xlu_trim5.node_a 3.3 xdut.trim5 0 xdut.trim_b5 3.3}
    code_voltages_reset {code_voltages $voltages_reset 32}
        {xdut.vref 1.2 xdut.xlu_rep_en.node_a 0
         trim0 0 xdut.xlu_trim0.node_a 3.3 xdut.trim0 0 xdut.trim_b0 3.3
         trim3 0 xdut.xlu_trim3.node_a 3.3 xdut.trim3 0 xdut.trim_b3 3.3
         trim5 1.2 xdut.xlu_trim5.node_a 0 xdut.trim5 3.3 xdut.trim_b5 0}
    code_voltages_no_twin {code_voltages {trim3 0 xdut.trim3 0} 8} error
    code_voltages_garbled {code_voltages $voltages_reset 64} error
    search_41 {trim_search {above_up_to 41}} 41
    search_5 {trim_search {above_up_to 5}} 5
    search_none {trim_search {above_up_to -1}} 0
    search_all {trim_search {above_up_to 63}} 63
    code_33 {code_lines 33} {{alter vtrim0 dc = $&vddd_v} {alter vtrim1 dc = 0} {alter vtrim2 dc = 0}
        {alter vtrim3 dc = 0} {alter vtrim4 dc = 0} {alter vtrim5 dc = $&vddd_v}}
    code_too_high {code_lines 64} error
    code_negative {code_lines -1} error
    code_garbled {code_lines 3.5} error
    op_newton {refuse_transient_op [read_case op_newton.log]} {}
    op_transient {refuse_transient_op [read_case op_transient.log]} error
    op_no_analysis {refuse_transient_op [read_case op_no_analysis.log]} error
}

set failed 0
foreach {name call expected} $cases {
    if {[catch $call result]} {
        set seen "error: $result"
        set pass [expr {$expected eq "error"}]
    } else {
        set seen $result
        set pass [expr {$expected ne "error" && [lrange $result 0 end] eq [lrange $expected 0 end]}]
    }
    incr failed [report_case $name $pass $seen $misses $expected]
}
puts "[expr {[llength $cases] / 3}] cases, $failed failed"
exit [expr {$failed > 0}]
