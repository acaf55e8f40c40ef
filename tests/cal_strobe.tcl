#!/usr/bin/env tclsh
# Known-answer tests of bench/cal_strobe.tcl, which compares each strobe of a
# calibration with the held trial code

set here [file dirname [file normalize [info script]]]
source [file join $here report.tcl]
source [file join $here .. bench cal_strobe.tcl]
set misses [read_misses $here]

proc case_path {name} {
    return [file join $::here cases $name]
}

# the row of one bit from a pair of logs
proc bit_row {strobe held bit} {
    foreach row [strobe_rows [case_path $strobe] [case_path $held]] {
        if {[lindex $row 0] == $bit} {
            return $row
        }
    }
    error "no row for bit $bit"
}

# the final code that the make target passes on, through the script's own entry
proc final_code {log} {
    return [exec tclsh [file join $::here .. bench cal_strobe.tcl] code [case_path $log]]
}

# Bit 3 of the known pair: output 0.5% low at the strobe, sense 0.6 mV under
# the held 1.6 mV, REXT 1% low, and the held output 0.1% higher with the
# replica off. Every other bit differs by the sense voltage alone.
set cases {
    strobe_known_bit3 {bit_row strobe_known.log strobe_held_known.log 3}
        {3 40 0 0 1.0 1.6 6.0 -0.05 -0.45 -0.5 -0.0999001 -1.0989011}
    strobe_known_bit5 {bit_row strobe_known.log strobe_held_known.log 5}
        {5 32 1 1 1.0 1.6 6.0 -0.05 0.05 0.0 0.0 0.0}
    strobe_known_bit0 {bit_row strobe_known.log strobe_held_known.log 0}
        {0 33 1 1 1.0 1.6 6.0 -0.05 0.05 0.0 0.0 0.0}
    strobe_known_worst {worst_row [strobe_rows [case_path strobe_known.log] [case_path strobe_held_known.log]]}
        {3 40 0 0 1.0 1.6 6.0 -0.05 -0.45 -0.5 -0.0999001 -1.0989011}
    strobe_worst_last {worst_row {{5 32 1 1 0 0 0 0 0 0 0 0.2} {4 48 0 0 0 0 0 0 0 0 0 -0.3}}}
        {4 48 0 0 0 0 0 0 0 0 0 -0.3}
    strobe_worst_first {worst_row {{5 32 1 1 0 0 0 0 0 0 0 -0.3} {4 48 0 0 0 0 0 0 0 0 0 0.2}}}
        {5 32 1 1 0 0 0 0 0 0 0 -0.3}
    strobe_held_same {first_difference [strobe_rows [case_path strobe_known.log] [case_path strobe_held_known.log]]}
        none
    strobe_held_keeps_bit2 {first_difference [strobe_rows [case_path strobe_known.log] [case_path strobe_held_keeps_bit2.log]]}
        2
    strobe_logs_swapped {bit_row strobe_held_known.log strobe_known.log 3} error
    strobe_missing_figure {bit_row strobe_missing.log strobe_held_known.log 3} error
    strobe_garbled_figure {bit_row strobe_garbled.log strobe_held_known.log 3} error
    strobe_voided_run {bit_row strobe_voided.log strobe_held_known.log 3} error
    strobe_other_code {bit_row strobe_known.log strobe_held_other_code.log 3} error
    strobe_replica_off {bit_row strobe_known.log strobe_held_replica_off.log 3} error
    strobe_no_log {bit_row strobe_none.log strobe_held_known.log 3} error
    strobe_final_code {final_code strobe_known.log} 33
    strobe_final_code_fraction {final_code strobe_code_fraction.log} error
}

set failed 0
foreach {name call expected} $cases {
    set status [catch {uplevel #0 $call} result]
    if {$expected eq "error"} {
        set pass $status
        set seen [expr {$status ? "an error" : "no error: $result"}]
    } else {
        set pass [expr {!$status && [agrees $result $expected]}]
        set seen [expr {$status ? "error: $result" : $result}]
    }
    incr failed [report_case $name $pass $seen $misses $expected]
}

if {$failed} {
    puts "$failed cal_strobe case(s) failed"
    exit 1
}
