#!/usr/bin/env tclsh
# Known-answer tests of bench/raw_nodesets.tcl, which turns the last point of
# an ngspice ASCII raw file into the nodesets of the bandgap loop bench

set here [file dirname [file normalize [info script]]]
source [file join $here report.tcl]
source [file join $here .. bench raw_nodesets.tcl]
set misses [read_misses $here]

# case, then the nodeset lines expected or "error"
set cases {
    raw_divider {.nodeset v(a)=1.0e+00
.nodeset v(xb.b)=7.5e-01}
    raw_internal {.nodeset v(a)=1.0e+00
.nodeset v(xb.b)=7.5e-01}
    raw_truncated error
    raw_garbled error
    raw_no_voltages error
    raw_wrong_count error
    raw_missing error
}

set failed 0
dict for {name expected} $cases {
    set path [file join $here cases $name.txt]
    incr failed [known_answer $name $expected {nodeset_lines [raw_last_voltages $path]} $misses]
}
puts "[dict size $cases] cases, $failed failed"
exit [expr {$failed > 0}]
