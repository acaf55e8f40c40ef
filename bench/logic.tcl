#!/usr/bin/env tclsh
# Calibration logic inside the real-number model at each corner's figures, and
# its reset test alone, in Icarus

set root [pwd]
source [file join $root bench command_bench.tcl]
source [file join $root bench logic_summary.tcl]

# model figures of each corner and the code that the transistors found there
set corners {
    tt      tests/cases/model_params_tt.svh      33
    ss_cold tests/cases/model_params_ss_cold.svh 26
    ff_hot  tests/cases/model_params_ff_hot.svh  42
}

# Runs a tool into a log and returns the log. The time-out is far above the
# few seconds a run takes, and only catches a hung simulation.
proc run_logged {log args} {
    set status [catch {exec timeout 600 {*}$args > $log 2>@1} message]
    set output [expr {[file readable $log] ? [read_log $log] : ""}]
    if {$status} {
        set lines [regexp -all -inline -line {^(?:Error|FATAL|.*error).*$} $output]
        if {![llength $lines]} {
            set lines [lreverse [regexp -all -inline -line {^.*\S.*$} $output]]
        }
        fail "[file tail [lindex $args 0]] ([file tail $log]): [expr {[llength $lines] ? [lindex $lines 0] : $message}]"
    }
    return $output
}

if {[info exists ::env(SIGNOFF_DIR)]} {
    set dir $::env(SIGNOFF_DIR)
} else {
    set dir [file join $root build logic]
}
file mkdir $dir
set model [file join $root model pyrcal_model.sv]
set logic [file join $root rtl pyrcal_cal.sv]

# model runs
set total 0
set per_corner {}
foreach {corner figures code} $corners {
    set path [file join $root $figures]
    if {![file readable $path]} {
        fail "no model figures $figures for $corner"
    }
    set run [file join $dir $corner]
    file mkdir $run
    file copy -force $path [file join $run pyrcal_params.svh]
    run_logged [file join $run compile.log] iverilog -g2012 -I $run -o [file join $run logic.vvp] \
        [file join $root bench logic_tb.sv] $model $logic
    set output [run_logged [file join $run logic.log] vvp -n [file join $run logic.vvp] +code=$code]
    if {[catch {model_run_failures $output} failures]} {
        fail "$corner: $failures"
    }
    foreach line [lrange [regexp -all -inline -line {^FAIL .*$} $output] 0 19] {
        puts "$corner $line"
    }
    incr total $failures
    lappend per_corner $corner $failures
}

# reset test
set run [file join $dir reset]
file mkdir $run
run_logged [file join $run compile.log] iverilog -g2012 -o [file join $run reset.vvp] \
    [file join $root bench reset_tb.sv] $logic
set output [run_logged [file join $run reset.log] vvp -n [file join $run reset.vvp]]
if {[catch {reset_run_unknowns $output} unknowns]} {
    fail "reset: $unknowns"
}

foreach {corner failures} $per_corner {
    puts "failures_$corner = $failures"
}
puts "failures = $total"
puts "reset_unknowns = $unknowns"
