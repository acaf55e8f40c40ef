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

puts "[llength $cases] cases, $failed failed"
exit [expr {$failed > 0}]
