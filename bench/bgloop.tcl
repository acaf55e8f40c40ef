#!/usr/bin/env tclsh
# Bandgap loop gain at one corner, run by signoff as a command bench from the
# project's root, with SIGNOFF_HEADER, SIGNOFF_NETLIST and SIGNOFF_DIR set.
#
# 1. The two copies of bench/bgloop_circuit.inc power up on a 10 us ramp, and
#    the node voltages of the run's last point are kept.
# 2. Those voltages are the nodesets of a trial operating point by Newton
#    iteration alone. Where it fails, every npn starts off in step 3.
# 3. The same nodesets give a DC operating point on a plain DC supply, and
#    the Middlebrook AC run starts from it.
#
# The operating point is accepted only if Newton iteration found it from the
# nodesets, VREF is within 1 mV of the power-up's last point and the start-up
# detector is high (bench/op_check.tcl). ngspice's transient operating point
# on the ramp's 0 V at t = 0 read like a dead core (doc/failures.rst).

set root [pwd]
source [file join $root bench command_bench.tcl]
source [file join $root bench raw_nodesets.tcl]
source [file join $root bench op_check.tcl]
source [file join $root bench bipolar_off.tcl]

lassign [signoff_paths] header netlist dir
set circuit [file join $root bench bgloop_circuit.inc]
set measure [file join $root bench measure_loop.inc]

cd $dir

# 1. power-up, 5 ns largest step as in the other power-up benches; only the
# last 0.1 us is written
write_file powerup.sp [join [list \
    "bandgap loop power-up" \
    ".include \"$header\"" \
    ".include \"$netlist\"" \
    ".include \"$circuit\"" \
    "vsup vsrc 0 pwl(0 0 10u {vdd})" \
    ".control" \
    "set num_threads=1" \
    "set filetype=ascii" \
    "tran 10n 40u 39.9u 5n uic" \
    "write powerup.raw" \
    ".endc" \
    ".end"] "\n"]
ngspice powerup.sp
if {[catch {raw_last_voltages powerup.raw} voltages]} {
    fail $voltages
}
write_file nodesets.inc [nodeset_lines $voltages]

# decks on a plain DC supply, from the nodesets, up to the control lines
proc dc_deck_head {title} {
    global header netlist circuit
    return [list \
        $title \
        ".include \"$header\"" \
        ".include \"$netlist\"" \
        ".include \"$circuit\"" \
        ".include nodesets.inc" \
        "vsup vsrc 0 dc {vdd}" \
        ".control" \
        "set num_threads=1"]
}

# 2. Newton alone from the nodesets, with ngspice's own junction guess. The
# kit's VBIC npn at 85 C and a few tens of nA cycles from that guess and never
# converges (its epi model), which left ff_hot without an operating point.
# Where the trial fails, every npn starts off instead. Off npns are no cure
# everywhere: at ss_cold they send Newton astray.
write_file start.sp [join [concat [dc_deck_head "bandgap loop operating point trial"] [list \
    "optran 1 0 0 0 1n 0" \
    "op" \
    "let start_vref = v(vref1)" \
    "echo \"start_vref = \$&start_vref\"" \
    ".endc" \
    ".end"]] "\n"]
catch {exec ngspice -b start.sp > start.log 2>@1}
if {[catch {
    set handle [open start.log]
    set trial [read $handle]
    close $handle
    junction_start $trial
} start]} {
    fail "start.sp: $start"
}
set off_text ""
if {$start eq "off"} {
    if {[catch {raw_bipolar_instances powerup.raw} bipolars]} {
        fail $bipolars
    }
    set off_text [off_lines $bipolars]
}
write_file bipolar_off.inc $off_text

# 3. operating point from the nodesets, then the loop gain
write_file loop.sp [join [concat [dc_deck_head "bandgap loop gain"] [list \
    ".include bipolar_off.inc" \
    "op" \
    "let vref_v = v(vref1)" \
    "let vcmp_v = v(vcmp1)" \
    "let det_v = v(xsu1.det)" \
    "let vdda_v = v(vdda1)" \
    "echo \"vref_v = \$&vref_v\"" \
    "echo \"vcmp_v = \$&vcmp_v\"" \
    "echo \"det_v = \$&det_v\"" \
    "echo \"vdda_v = \$&vdda_v\"" \
    "ac dec 40 10 1g" \
    "let tv = -v(out1) / v(vref1)" \
    "let ti = -i(vmeas) / (1 + i(vmeas))" \
    ".include \"$measure\"" \
    ".endc" \
    ".end"]] "\n"]
set output [ngspice loop.sp]
if {[catch {operating_point_check $output [dict get $voltages vref1]} message]} {
    fail $message
}
foreach line [split $output "\n"] {
    if {[regexp {^(vref_v|vcmp_v|det_v|loop_low_db|phase_low_deg|ugf_hz|pm_deg) = (\S+)$} $line -> name value]} {
        puts "$name = $value"
    }
}
