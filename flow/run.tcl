#!/usr/bin/env tclsh
# Calibration logic through the stock OpenROAD flow, then its sign-off figures

set root [pwd]
set flow_dir [file join $root flow]
source [file join $flow_dir reports.tcl]

proc fail {message} {
    puts "Error: $message"
    exit 1
}

# last lines of a log, for the error message
proc log_tail {path} {
    if {[catch {exec tail -n 20 $path} text]} {
        return ""
    }
    return "\n$text"
}

if {![file isfile [file join $root rtl pyrcal_cal.sv]]} {
    fail "run from the project's root"
}
if {[info exists env(SIGNOFF_DIR)]} {
    set run [file normalize $env(SIGNOFF_DIR)]
} else {
    set run [file join $root build flow]
}
set flow_home /opt/orfs/flow
if {[info exists env(FLOW_HOME)] && $env(FLOW_HOME) ne ""} {
    set flow_home $env(FLOW_HOME)
}
if {![info exists env(PDK_ROOT)] || $env(PDK_ROOT) eq ""} {
    set env(PDK_ROOT) /opt/pdk
}
set lib_dir [file join $env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell lib]

# tools
foreach tool {make yosys openroad klayout} {
    if {[auto_execok $tool] eq ""} {
        fail "$tool is not on the PATH"
    }
}
if {![file isfile [file join $flow_home Makefile]]} {
    fail "no OpenROAD-flow-scripts Makefile under $flow_home"
}

# Old results are removed first, so that every figure comes from this run.
file mkdir $run
foreach folder {logs objects reports results sta} {
    file delete -force [file join $run $folder]
}
set results [file join $run results ihp-sg13g2 pyrcal_cal base]
set reports [file join $run reports ihp-sg13g2 pyrcal_cal base]
set logs [file join $run logs ihp-sg13g2 pyrcal_cal base]
set sta [file join $run sta]
file mkdir $sta

# flow
# The flow runs in the run folder, because some of its steps write to the
# working folder. Flags of a calling make are dropped, so that its -j or -n
# can't reach the flow.
unset -nocomplain env(MAKEFLAGS) env(MFLAGS) env(MAKELEVEL)
set env(FLOW_HOME) $flow_home
set flow_log [file join $run flow.log]
set start [clock seconds]
cd $run
set status [catch {
    exec make -f [file join $flow_home Makefile] \
        DESIGN_CONFIG=[file join $flow_dir config.mk] \
        WORK_HOME=$run NUM_CORES=2 finish > $flow_log 2>@1
}]
cd $root
if {$status} {
    fail "the flow stopped, see $flow_log[log_tail $flow_log]"
}
foreach name {6_final.odb 6_final.sdc 6_final.spef} {
    if {![file isfile [file join $results $name]]} {
        fail "the flow left no $name"
    }
}
set flow_minutes [expr {([clock seconds] - $start) / 60.0}]

# timing at each corner in its own session, then power at the typical corner
set env(STA_RESULTS) $results
set env(STA_REPORTS) $sta
foreach {corner lib} {
    slow sg13g2_stdcell_slow_1p08V_125C.lib
    fast sg13g2_stdcell_fast_1p32V_m40C.lib
    typ sg13g2_stdcell_typ_1p20V_25C.lib
} {
    set env(STA_CORNER) $corner
    set env(STA_LIB) [file join $lib_dir $lib]
    if {![file isfile $env(STA_LIB)]} {
        fail "no Liberty view $env(STA_LIB)"
    }
    set log [file join $sta $corner.log]
    if {[catch {
        exec openroad -exit -no_init -threads 2 [file join $flow_dir sta.tcl] > $log 2>@1
    }]} {
        fail "timing at the $corner corner stopped, see $log[log_tail $log]"
    }
}

# figures
if {[catch {
    set corner_setup {}
    set corner_hold {}
    foreach corner {slow fast} {
        lappend corner_setup [file join $sta ${corner}_setup.rpt]
        lappend corner_hold [file join $sta ${corner}_hold.rpt]
    }
    set setup [worst_over_corners max {*}$corner_setup]
    set hold [worst_over_corners min {*}$corner_hold]
    set violations [route_violations [file join $reports 5_route_drc.rpt] \
        [file join $logs 5_2_route.log]]
    set power [total_power_uw [file join $sta typ_power.rpt]]
    set area [design_area_um2 [file join $sta typ_area.rpt]]
} message]} {
    fail $message
}

puts "setup_slack_ns = $setup"
puts "hold_slack_ns = $hold"
puts "route_violations = $violations"
puts "power_uw = [format %.2f $power]"
puts "area_um2 = $area"
puts [format "flow took %.1f min" $flow_minutes]
