#!/usr/bin/env tclsh
# Known-answer tests of the measurements that the benches include

set here [file dirname [file normalize [info script]]]
set cases [lsort [glob -directory [file join $here cases] *.sp]]

# listed misses
source [file join $here report.tcl]
set misses [read_misses $here]

proc expectation {deck} {
    set handle [open $deck]
    set text [read $handle]
    close $handle
    if {[regexp -line {^\* expect error$} $text]} {
        return [list error]
    }
    if {[regexp -line {^\* expect ([a-z_]+) ([-0-9.eE+]+) ([0-9.eE+]+)$} $text -> name value tolerance]} {
        return [list value $name $value $tolerance]
    }
    error "no expectation line in $deck"
}

proc run_case {deck} {
    set status [catch {
        exec timeout 120 ngspice -b $deck 2>@1
    } output]
    set errors [regexp -line {^Error} $output]
    return [list $status $errors $output]
}

set failed 0
foreach deck $cases {
    set name [file rootname [file tail $deck]]
    set expected [expectation $deck]
    lassign [run_case $deck] status errors output

    if {[lindex $expected 0] eq "error"} {
        set pass [expr {$status != 0 || $errors}]
        set seen [expr {$pass ? "an error" : "no error"}]
    } else {
        lassign $expected kind figure value tolerance
        set pass 0
        set seen "no $figure"
        if {!$errors && [regexp -line "^$figure = (\\S+)\$" $output -> measured]} {
            set seen "$figure = $measured"
            if {[string is double -strict $measured]} {
                set pass [expr {abs($measured - $value) <= $tolerance}]
            }
        } elseif {$errors} {
            set seen "an ngspice error"
        }
    }

    incr failed [report_case $name $pass $seen $misses [lrange $expected 1 end]]
}

# Flow reports: case, then the call with its report files and the value and
# tolerance expected, or "error"
source [file join $here .. flow reports.tcl]
set flow_cases {
    flow_setup_slow {worst_slack max flow_setup_slow} {24.0273 0.0001}
    flow_setup_negative {worst_slack max flow_setup_negative} {-0.4321 0.0001}
    flow_setup_from_hold {worst_slack max flow_hold_fast} error
    flow_setup_slow_first {worst_over_corners max flow_setup_slow flow_setup_fast} {24.0273 0.0001}
    flow_setup_fast_first {worst_over_corners max flow_setup_fast flow_setup_slow} {24.0273 0.0001}
    flow_hold_slow_first {worst_over_corners min flow_hold_slow flow_hold_fast} {0.1127 0.0001}
    flow_hold_fast_first {worst_over_corners min flow_hold_fast flow_hold_slow} {0.1127 0.0001}
    flow_slack_garbled {worst_slack max flow_slack_garbled} error
    flow_slack_unconstrained {worst_slack max flow_slack_unconstrained} error
    flow_slack_missing {worst_over_corners max flow_setup_slow flow_setup_missing} error
    flow_route_three {route_violations flow_drc_three flow_route_log_three} {3 0}
    flow_route_clean {route_violations flow_drc_clean flow_route_log_clean} {0 0}
    flow_route_disagree {route_violations flow_drc_three flow_route_log_clean} error
    flow_route_truncated {route_violations flow_drc_truncated flow_route_log_three} error
    flow_route_garbled {route_violations flow_drc_garbled flow_route_log_three} error
    flow_route_unfinished {route_violations flow_drc_clean flow_route_log_unfinished} error
    flow_route_missing {route_violations flow_drc_missing flow_route_log_clean} error
    flow_power_typ {total_power_uw flow_power_typ} {80.9736 0.0001}
    flow_power_garbled {total_power_uw flow_power_garbled} error
    flow_power_missing {total_power_uw flow_power_missing} error
    flow_area {design_area_um2 flow_area} {2914 0}
    flow_area_garbled {design_area_um2 flow_area_garbled} error
}

foreach {name call expected} $flow_cases {
    set command [lmap word $call {
        expr {[string match flow_* $word] ? [file join $here cases $word.txt] : $word}
    }]
    if {[catch $command result]} {
        set seen "error: $result"
        set pass [expr {$expected eq "error"}]
    } else {
        set seen $result
        set pass 0
        if {$expected ne "error"} {
            lassign $expected value tolerance
            set pass [expr {abs($result - $value) <= $tolerance}]
        }
    }
    incr failed [report_case $name $pass $seen $misses $expected]
}

puts "[expr {[llength $cases] + [llength $flow_cases] / 3}] cases, $failed failed"
exit [expr {$failed > 0}]
