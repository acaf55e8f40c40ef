# Summaries of the logic testbench runs, read by bench/logic.tcl

proc read_log {path} {
    if {![file readable $path]} {
        error "no log $path"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

# The whole number printed as "name = N". A run that stopped early has no such
# line, so a missing, repeated or unreadable one is an error.
proc summary_count {output name} {
    set found [regexp -all -inline -line "^\\s*$name\\s*=(.*)$" $output]
    if {[llength $found] == 0} {
        error "no $name line"
    }
    if {[llength $found] > 2} {
        error "more than one $name line"
    }
    set value [string trim [lindex $found 1]]
    if {![regexp {^[0-9]+$} $value]} {
        error "$name is not a count: [lindex $found 0]"
    }
    return [scan $value %d]
}

proc check_no_error {output} {
    if {[regexp -line {^(?:Error|FATAL).*$} $output line]} {
        error "the run stopped: $line"
    }
}

# failed checks of one run of bench/logic_tb.sv
proc model_run_failures {output} {
    check_no_error $output
    set checks [summary_count $output checks]
    set failures [summary_count $output failures]
    if {$checks == 0} {
        error "the run made no checks"
    }
    if {$failures > $checks} {
        error "$failures failures out of $checks checks"
    }
    return $failures
}

# unknown output bits of one run of bench/reset_tb.sv
proc reset_run_unknowns {output} {
    check_no_error $output
    if {[summary_count $output samples] == 0} {
        error "the run took no samples"
    }
    return [summary_count $output reset_unknowns]
}
