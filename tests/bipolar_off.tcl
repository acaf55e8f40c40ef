#!/usr/bin/env tclsh
# Known-answer tests of bench/bipolar_off.tcl: the npn instances of a raw file
# and the start a trial operating point calls for

set here [file dirname [file normalize [info script]]]
source [file join $here report.tcl]
source [file join $here .. bench bipolar_off.tcl]
set misses [read_misses $here]

# case, then the control lines expected or "error"
set cases {
    raw_bipolar_two {alter @q.xb.xq1.qnpn[off]=1
alter @q.xb.xq2.qnpn[off]=1}
    raw_bipolar_attribute {alter @q.xb.xq1.qnpn[off]=1}
    raw_bipolar_none error
    raw_bipolar_wrong_count error
    raw_bipolar_no_values error
    raw_bipolar_garbled error
    raw_bipolar_not_raw error
    raw_bipolar_missing error
}

set failed 0
dict for {name expected} $cases {
    set path [file join $here cases $name.txt]
    incr failed [known_answer $name $expected {off_lines [raw_bipolar_instances $path]} $misses]
}
# trial output, then the start expected or "error"
set starts {
    start_converged default
    start_failed off
    start_crashed error
    start_contradictory error
    start_not_a_number error
}

dict for {name expected} $starts {
    set handle [open [file join $here cases $name.txt]]
    set output [read $handle]
    close $handle
    if {[catch {junction_start $output} result]} {
        set seen "error: $result"
    } else {
        set seen $result
    }
    set pass [expr {$expected eq "error" ? [string match "error:*" $seen] : $seen eq $expected}]
    incr failed [report_case $name $pass $seen $misses $expected]
}
puts "[expr {[dict size $cases] + [dict size $starts]}] cases, $failed failed"
exit [expr {$failed > 0}]
