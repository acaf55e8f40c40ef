#!/usr/bin/env tclsh
# Output current over temperature with the code held, run by signoff as a
# command bench from the project's root

set root [pwd]
source [file join $root bench held_op.tcl]
source [file join $root bench measure_tc.tcl]

lassign [signoff_paths] header netlist dir
if {![info exists ::env(SIGNOFF_TEMP)]} {
    fail "SIGNOFF_TEMP is not set; signoff runs this bench"
}
cd $dir

# The box method needs the extremes of IOUT. The two ends are points, and an
# inner peak lies at most 6.25 K from one. On a curve of curvature c that point
# reads at most c * (6.25 K)^2 below the peak: with the 5 K sweep at tt of
# commit c52ed6d (c about 5.3e-6 uA/K^2, peak near 35 C) 0.2 nA, or 0.17 ppm/K
# of the drift.
# The temperatures are those of bench/sweep_temp.inc, which the power-up deck
# uses.
set temps {-40 -27.5 -15 -2.5 10 22.5 35 47.5 60 72.5 85}
set names {}
for {set index 0} {$index < [llength $temps]} {incr index} {
    lappend names [format iout_t%02d_ua $index]
}

# Each temperature starts from the operating point of its neighbour towards
# the corner's temperature. From the corner's own nodesets the point at -40 C
# needed gmin stepping at tt.
proc sweep_operating_points {start vref_ref} {
    global temps held_bench
    set code [held_search $start $vref_ref]
    set currents [dict create]
    foreach {index from} [sweep_order $temps $::env(SIGNOFF_TEMP)] {
        set temp [lindex $temps $index]
        set name [format temp%02d $index]
        set seeds [expr {$from < 0 ? "held_nodesets.inc" : [format temp%02d_nodesets.inc $from]}]
        set output [held_op_deck $name "tempco: code $code at $temp C" $seeds $vref_ref \
            [list "vdda_source vdda_src 0 dc {vdd}" "vout iout_src 0 dc 1.5"] \
            [concat [code_lines $code] [list \
                "option temp = $temp" \
                "op" \
                "let vref_now = v(xdut.vref)" \
                ".include \"$held_bench/check_conducting.inc\"" \
                "let iout_ua = i(vout) * 1e6" \
                "print iout_ua" \
                "write $name.raw"]]]
        if {![regexp {Doing analysis at TEMP = (\S+)} $output -> simulated] || abs($simulated - $temp) > 1e-6} {
            error "$name.sp did not run at $temp C"
        }
        dict set currents [format iout_t%02d_ua $index] [dict get [printed_values $output iout_ua] iout_ua]
        nodesets_from $name
    }
    return [dict replace $currents code $code]
}

set start [held_power_up]
if {[catch {sweep_operating_points $start [dict get $start xdut.vref]} values]} {
    puts "note: $values; the search and the sweep power up from zero instead"
    set values [held_power_up_deck tempco_powerups.inc "tempco: power-ups from zero" [concat code $names]]
}

set code [expr {int([dict get $values code])}]
set points [lmap name $names {dict get $values $name}]
if {[catch {box_drift $temps $points} drift]} {
    fail $drift
}
lassign $drift tc_ppm mean_ua
puts "tc_ppm = [format %.6g $tc_ppm]"
puts "code = $code"
puts "i_mean_ua = [format %.7g $mean_ua]"

# every point of the sweep, for the datasheet curve
set index 0
foreach temp $temps name $names {
    puts [format "t_t%02d_c = %s" $index $temp]
    puts "$name = [format %.7g [dict get $values $name]]"
    incr index
}
