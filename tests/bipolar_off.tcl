#!/usr/bin/env tclsh
# Known-answer tests of bench/bipolar_off.tcl

set here [file dirname [file normalize [info script]]]
source [file join $here report.tcl]
source [file join $here .. bench bipolar_off.tcl]
set misses [read_misses $here]

# case, then the control lines expected or "error"
set cases {
    raw_bipolar_two {alter @q.xb.xq1.qnpn[off]=1
alter @q.xb.xq2.qnpn[off]=1}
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
    if {[catch {off_lines [raw_bipolar_instances $path]} result]} {
        set seen "error: $result"
        set pass [expr {$expected eq "error"}]
    } else {
        set seen [string map {"\n" "; "} $result]
        set pass [expr {$result eq $expected}]
    }
    incr failed [report_case $name $pass $seen $misses [string map {"\n" "; "} $expected]]
}
puts "[dict size $cases] cases, $failed failed"
exit [expr {$failed > 0}]
