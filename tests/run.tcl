#!/usr/bin/env tclsh
# Known-answer tests of the measurements that the benches include

set here [file dirname [file normalize [info script]]]
set cases [lsort [glob -directory [file join $here cases] *.sp]]

# cases that fail today, with their reason; they are printed, not counted
set misses {}
set miss_file [file join $here known_misses.txt]
if {[file exists $miss_file]} {
    set handle [open $miss_file]
    foreach line [split [read $handle] "\n"] {
        if {[regexp {^\s*([A-Za-z0-9_]+)\s+(.*)$} $line -> name reason]} {
            dict set misses $name $reason
        }
    }
    close $handle
}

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

    if {$pass} {
        puts "pass  $name ($seen)"
    } elseif {[dict exists $misses $name]} {
        puts "miss  $name ($seen): [dict get $misses $name]"
    } else {
        puts "FAIL  $name ($seen, expected [lrange $expected 1 end])"
        incr failed
    }
}

puts "[llength $cases] cases, $failed failed"
exit [expr {$failed > 0}]
