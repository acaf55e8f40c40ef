#!/usr/bin/env tclsh
# Known-answer tests of bench/run_figures.tcl, which reads the datasheet curves
# and the mismatch samples from the run logs

set here [file dirname [file normalize [info script]]]
source [file join $here report.tcl]
source [file join $here .. bench run_figures.tcl]
set misses [read_misses $here]
set cases_folder [file join $here cases]

# pick a few points of the curves that a case's log holds
proc curve_points {bench log} {
    set picked {}
    foreach {curve xs ys} [bench_curves $bench [file join $::cases_folder $log]] {
        set last [expr {[llength $xs] - 1}]
        lappend picked $curve [llength $xs] [lindex $xs 0] [lindex $ys 0] \
            [lindex $xs 3] [lindex $ys 3] [lindex $xs $last] [lindex $ys $last]
    }
    return $picked
}

# case, then the call and the result expected or "error"
set cases {
    plots_tempco {curve_points tempco plots_tempco.log}
        {tempco 11 -40 10.0125 -2.5 10.0428 85 10.0263}
    plots_tempco_missing {curve_points tempco plots_tempco_missing.log} error
    plots_tempco_command {curve_points tempco plots_command/spec/tempco/tt/command.log}
        {tempco 11 -40 10.01682 -2.5 10.03874 85 10.03556}
    plots_log_of_command {file tail [run_log [file join $cases_folder plots_command] tempco tt]} command.log
    plots_log_of_deck {file tail [run_log [file join $cases_folder plots_samples] tempco tt]} run.log
    plots_tempco_twice {curve_points tempco plots_tempco_twice.log} error
    plots_tempco_garbled {curve_points tempco plots_tempco_garbled.log} error
    plots_tempco_stopped {curve_points tempco plots_tempco_stopped.log} error
    plots_tempco_extra {curve_points tempco plots_tempco_extra.log} error
    plots_tempco_no_log {curve_points tempco plots_tempco_none.log} error
    plots_dcsweep {curve_points dcsweep plots_dcsweep.log}
        {line 13 3 10.13141 3.15 10.1337 3.6 10.1388 compliance 13 0.5 10.14516 1 10.14499 2.5 10.14476}
    plots_dcsweep_as_tempco {curve_points tempco plots_dcsweep.log} error
    plots_trim {curve_points trim plots_trim.log}
        {trim 64 0 80.6162 3 84.1584 63 155.072}
    plots_cal {curve_points cal plots_cal.log}
        {cal_rext 6 10 1.1731 10.75 1.2102 11.25 1.1949 cal_code 6 10 32 10.75 48 11.25 40
         cal_done 6 10 0 10.75 0 11.25 1 cal_end 1 0.9 40 {} {} 0.9 40}
    plots_cal_short {curve_points cal plots_cal_short.log} error
    plots_unknown_bench {curve_points psrr plots_tempco.log} error
    plots_summary_greatest_second {sample_summary {17.2 60.4 31.5}}
        {36.366667 22.007347 1 2}
    plots_summary_greatest_last {sample_summary {31.5 17.2 60.4}}
        {36.366667 22.007347 2 3}
    plots_summary_greatest_first {sample_summary {60.4 31.5 17.2}}
        {36.366667 22.007347 3 1}
    plots_summary_one {sample_summary {23.7}} error
    plots_samples {samples_report [file join $cases_folder plots_samples] tempco tt tc_ppm 3}
        {least 17.2 (sample 1), greatest 60.4 (sample 2), 0 voided}
    plots_samples_voided {samples_report [file join $cases_folder plots_samples_voided] tempco tt tc_ppm 3}
        {least 17.2 (sample 3), greatest 31.5 (sample 1), 1 voided}
    plots_samples_fewer {samples_report [file join $cases_folder plots_samples] tempco tt tc_ppm 4} error
    plots_samples_more {samples_report [file join $cases_folder plots_samples] tempco tt tc_ppm 2} error
}

# the last line of a samples report and its number of voided samples
proc run_call {call} {
    set result [uplevel #0 $call]
    if {[lindex $call 0] eq "samples_report"} {
        lassign $result text voided
        set result "[lindex [split $text "\n"] end], $voided voided"
    }
    return $result
}

set failed 0
foreach {name call expected} $cases {
    if {[catch {run_call $call} result]} {
        set seen "error: $result"
        set pass [expr {$expected eq "error"}]
    } else {
        set seen $result
        set pass [expr {$expected ne "error" && [agrees $result $expected]}]
        if {[lindex $call 0] eq "samples_report"} {
            set pass [expr {$expected ne "error" && $result eq $expected}]
        }
    }
    incr failed [report_case $name $pass $seen $misses $expected]
}
puts "[expr {[llength $cases] / 3}] cases, $failed failed"
exit [expr {$failed > 0}]
