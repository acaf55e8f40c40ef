#!/usr/bin/env tclsh
# Known-answer tests of model/model_params.tcl, which turns the transistor runs
# of the model bench into the model's figures, and of the model itself in
# Icarus and Verilator

set here [file dirname [file normalize [info script]]]
source [file join $here report.tcl]
source [file join $here .. model model_params.tcl]
set misses [read_misses $here]

proc read_case {path} {
    set values [dict create]
    set expects {}
    set handle [open $path]
    foreach line [split [read $handle] "\n"] {
        if {[regexp {^\s*(#.*)?$} $line]} {
            continue
        } elseif {[regexp {^expect (.*)$} $line -> expect]} {
            lappend expects $expect
        } elseif {[regexp {^(\S+) (\S+)$} $line -> name value]} {
            dict set values $name $value
        } else {
            close $handle
            error "unreadable line in $path: $line"
        }
    }
    close $handle
    return [list $values $expects]
}

# Each expect line of a case is checked against the figures of its run, or
# against the run's error
proc check_expects {name expects status message figures misses} {
    set failed 0
    foreach expect $expects {
        if {$expect eq "error"} {
            set pass $status
            set seen [expr {$status ? "error: $message" : "no error"}]
        } elseif {$status} {
            set pass 0
            set seen "error: $message"
        } else {
            lassign $expect figure value tolerance
            set measured [dict get $figures $figure]
            set pass [expr {abs($measured - $value) <= $tolerance}]
            set seen "$figure = $measured"
        }
        incr failed [report_case $name $pass $seen $misses $expect]
    }
    return $failed
}

set failed 0
set count 0

# figures from the block runs
foreach path [lsort [glob -directory [file join $here cases] model_*.txt]] {
    set name [file rootname [file tail $path]]
    if {[string match model_agreement_* $name]} {
        continue
    }
    lassign [read_case $path] values expects
    set figures {}
    set status [catch {
        set figures [model_params [dict get $values vdd] [dict get $values temp] [dict get $values code] \
            [dict get $values dv] $values $values $values $values]
        dict set figures rs_fit_pct [lindex [sense_fit $values] 2]
    } message]
    incr count [llength $expects]
    incr failed [check_expects $name $expects $status $message $figures $misses]
}

# the calibration on transistors against the model's current
foreach path [lsort [glob -directory [file join $here cases] model_agreement_*.txt]] {
    set name [file rootname [file tail $path]]
    lassign [read_case $path] values expects
    set figures {}
    set status [catch {
        lassign [calibration_result $values] code current
        set figures [dict create code_tr $code i_tr_ua $current \
            err_pct [agreement_pct [dict get $values i_model_ua] $current]]
    } message]
    incr count [llength $expects]
    incr failed [check_expects $name $expects $status $message $figures $misses]
}

# the model with ideal figures, in both simulators: code 32 and 10.000 uA
set work [file join $here .. build tests model]
file mkdir $work
file copy -force [file join $here cases model_params_ideal.svh] [file join $work pyrcal_params.svh]
set sources [lmap file {model/pyrcal_model.sv model/pyrcal_model_cal.sv rtl/pyrcal_cal.sv} {
    file join $here .. $file
}]
set runs [dict create]
if {[catch {
    exec iverilog -g2012 -I $work -o [file join $work model.vvp] {*}$sources 2>@1
    exec vvp -n [file join $work model.vvp] +vdd_v=3.3 +temp_c=27
} output]} {
    set output "error: $output"
}
dict set runs icarus $output
if {[catch {
    exec verilator --binary --timing -Wall -Wno-BLKSEQ -I$work --Mdir [file join $work verilator] \
        --top-module pyrcal_model_cal -o model {*}$sources 2>@1
    exec [file join $work verilator model] +vdd_v=3.3 +temp_c=27
} output]} {
    set output "error: $output"
}
dict set runs verilator $output
dict for {simulator output} $runs {
    incr count
    set pass [expr {[regexp -line {^code = 32$} $output] && [regexp -line {^i_model_ua = 10\.000000$} $output]}]
    set seen [expr {$pass ? "code 32, 10.000000 uA" : [string range $output 0 300]}]
    incr failed [report_case model_ideal_$simulator $pass $seen $misses "code 32, 10.000000 uA"]
}

puts "$count cases, $failed failed"
exit [expr {$failed > 0}]
