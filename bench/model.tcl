#!/usr/bin/env tclsh
# Real-number model against the full calibration on transistors at one corner

set root [pwd]
source [file join $root bench command_bench.tcl]
source [file join $root model/model_params.tcl]

lassign [signoff_paths] header netlist dir
foreach name {SIGNOFF_VDD SIGNOFF_TEMP} {
    if {![info exists ::env($name)]} {
        fail "$name is not set; signoff runs this bench"
    }
}
set vdd $::env(SIGNOFF_VDD)
set temp $::env(SIGNOFF_TEMP)
set bench [file join $root bench]

# cal_common.inc links the logic's compiled .vvp from $ROOT
set ::env(ROOT) $root

proc deck {name title lines} {
    global header netlist
    write_file $name.sp [join [concat [list $title ".include \"$header\"" ".include \"$netlist\""] \
        $lines [list ".end"]] "\n"]
    return [ngspice $name.sp]
}

cd $dir

# calibration on transistors, as the cal bench runs it
set output [deck cal "model: calibration on transistors" [list \
    ".include \"$root/spice/pyrcal.sp\"" \
    ".include \"$bench/cal_supply.inc\"" \
    ".include \"$bench/cal_common.inc\""]]
if {[catch {calibration_result [printed_values $output {code i_out_ua done}]} result]} {
    fail $result
}
lassign $result code_tr i_tr_ua

# Held-code run at the calibration's code, times in seconds. No figure of the
# model comes from the calibration's current, so its code can be reused here.
if {$vdd < 3.0} {
    fail "the held-code run needs VDDA of 3.0 V or more, not $vdd V"
}
set t_up [expr {23.5e-6 + max($vdd - 2.98, 0.02) / 0.2e6}]
set t_a [expr {$t_up + 5e-6}]
set t_b [expr {$t_a + 3e-6}]
set t_c [expr {$t_b + 2e-6}]
set t_d [expr {$t_c + 3e-6}]
set t_e [expr {$t_d + 4e-6}]
set dv [expr {$vdd > 3.45 ? -0.3 : 0.3}]
set t_g [expr {$t_e + max($vdd + $dv - 3.0, 0.02) / 0.2e6}]
set t_f [expr {$t_g + 0.25 / 0.02e6}]
set params {}
foreach name {code_held t_up t_a t_b t_c t_d t_e t_f t_g dv} value [list $code_tr $t_up $t_a $t_b $t_c $t_d $t_e $t_f $t_g $dv] {
    lappend params ".param $name=$value"
}
set output [deck held "model: held-code run" [concat $params [list ".include \"$bench/model_held.inc\""]]]
set held [printed_values $output {core_on_v good_rise_v good_fall_v ready_delay_s vrext_on vsense_on
    rext_tau_s vref_b vcmp_b vsense_b iout_b iout_c vref_d iout_d vref_max vref_min iout_max iout_min iout_avg}]

# blocks alone
set core [printed_values [deck core "model: bandgap loop over temperature" \
    [list ".include \"$bench/model_core.inc\""]] \
    {core_vref_-40 core_vref_27 core_vref_85 core_vcmp_-40 core_vcmp_27 core_vcmp_85}]
set names {rs32_-40 rs32_27 rs32_85}
for {set c 0} {$c < 64} {incr c} {
    lappend names rs_$c
}
set sense [printed_values [deck sense "model: sense resistor" \
    [list ".include \"$bench/model_sense.inc\""]] $names]
set comparator [printed_values [deck comparator "model: comparator" \
    [list ".include \"$bench/model_comparator.inc\""]] {cmp_offset_v cmp_delay_s}]

# model figures
if {[catch {model_params $vdd $temp $code_tr $dv $held $core $sense $comparator} figures]} {
    fail $figures
}
write_file pyrcal_params.svh [params_svh $figures]

# the model's own calibration
set sources [list [file join $root model pyrcal_model.sv] [file join $root model pyrcal_model_cal.sv] \
    [file join $root rtl pyrcal_cal.sv]]
if {[catch {exec iverilog -g2012 -I $dir -o model.vvp {*}$sources 2>@1} message]} {
    fail "iverilog: $message"
}
if {[catch {exec vvp -n model.vvp +vdd_v=$vdd +temp_c=$temp > model.log 2>@1} message]} {
    fail "vvp: $message"
}
set handle [open model.log]
set model_output [read $handle]
close $handle
set model [printed_values $model_output {code i_model_ua t_done_us}]

set i_model_ua [dict get $model i_model_ua]
if {[catch {agreement_pct $i_model_ua $i_tr_ua} err_pct]} {
    fail $err_pct
}
puts "code_tr = $code_tr"
puts "i_tr_ua = [format %.4f $i_tr_ua]"
puts "code_model = [expr {int([dict get $model code])}]"
puts "i_model_ua = [format %.4f $i_model_ua]"
puts "err_pct = [format %.4f $err_pct]"
puts "t_done_model_us = [dict get $model t_done_us]"
puts "rs_fit_pct = [format %.4f [lindex [sense_fit $sense] 2]]"
puts "out_replica = [format %.6f [expr {[dict get $figures OUT_RATIO] / [dict get $figures REPLICA_RATIO]}]]"
dict for {name value} $figures {
    puts "[string tolower $name] = $value"
}
