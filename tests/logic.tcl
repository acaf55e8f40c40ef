#!/usr/bin/env tclsh
# Known-answer tests of bench/logic_summary.tcl, which reads the summaries of
# the logic testbench runs

set here [file dirname [file normalize [info script]]]
source [file join $here report.tcl]
source [file join $here .. bench logic_summary.tcl]
set misses [read_misses $here]

# case, the reader, then the count expected or "error"
set cases {
    logic_model_known      model_run_failures 3
    logic_model_clean      model_run_failures 0
    logic_model_no_summary model_run_failures error
    logic_model_garbled    model_run_failures error
    logic_model_twice      model_run_failures error
    logic_model_no_checks  model_run_failures error
    logic_model_watchdog   model_run_failures error
    logic_model_missing    model_run_failures error
    logic_reset_known      reset_run_unknowns 6
    logic_reset_no_summary reset_run_unknowns error
    logic_reset_garbled    reset_run_unknowns error
    logic_reset_missing    reset_run_unknowns error
}

set failed 0
set count 0
foreach {name reader expected} $cases {
    incr count
    set path [file join $here cases $name.txt]
    incr failed [known_answer $name $expected {$reader [read_log $path]} $misses]
}
puts "$count cases, $failed failed"
exit [expr {$failed > 0}]
