#!/usr/bin/env tclsh
# Calibration cases of the real-number model too long for CI:
#   tclsh model/records.tcl PARAMS_SVH OUT_DIR
# The figures in PARAMS_SVH come from one model bench run at one corner.

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root bench command_bench.tcl]

if {[llength $argv] != 2} {
    fail "usage: tclsh model/records.tcl PARAMS_SVH OUT_DIR"
}
lassign $argv params out
if {![file readable $params]} {
    fail "no figures at $params"
}
set handle [open $params]
set text [read $handle]
close $handle
foreach name {VDD_V TEMP_C} {
    if {![regexp "parameter real $name = (\\S+?),?\\n" $text -> value] || ![string is double -strict $value]} {
        fail "$params has no $name"
    }
    set corner($name) $value
}

file mkdir $out
file copy -force $params [file join $out pyrcal_params.svh]
set sources [lmap file {model/pyrcal_model.sv model/pyrcal_model_cal.sv rtl/pyrcal_cal.sv} {
    file join $root $file
}]
if {[catch {exec iverilog -g2012 -I $out -o [file join $out model.vvp] {*}$sources 2>@1} message]} {
    fail "iverilog: $message"
}

# case name, then plusargs
set cases {
    nominal         {}
    ramp_1ms        {+ramp_us=1000 +timeout_us=1300}
    rext_minus_0p1  {+rext_ohm=119880}
    rext_plus_0p1   {+rext_ohm=120120}
    rext_minus_3    {+rext_ohm=116400}
    rext_plus_3     {+rext_ohm=123600}
    cpad_0p5        {+cpad_f=0.5e-12}
    cpad_5          {+cpad_f=5e-12}
    cpad_10         {+cpad_f=10e-12}
    cpad_20         {+cpad_f=20e-12}
    cpad_50         {+cpad_f=50e-12}
    ripple_1mhz     {+ripple_v=0.05 +ripple_hz=1e6}
    ripple_3mhz     {+ripple_v=0.05 +ripple_hz=3e6}
    ripple_100khz   {+ripple_v=0.05 +ripple_hz=1e5}
}

set lines [list [format "%-16s %5s %12s %10s" case code i_model_ua t_done_us]]
dict for {name plusargs} $cases {
    if {[catch {exec vvp -n [file join $out model.vvp] +vdd_v=$corner(VDD_V) +temp_c=$corner(TEMP_C) \
            {*}$plusargs 2>@1} output]} {
        fail "$name: $output"
    }
    set values [printed_values $output {code i_model_ua t_done_us}]
    lappend lines [format "%-16s %5d %12.4f %10.3f" $name [expr {int([dict get $values code])}] \
        [dict get $values i_model_ua] [dict get $values t_done_us]]
}
write_file [file join $out records.txt] [join $lines "\n"]
puts [join $lines "\n"]
