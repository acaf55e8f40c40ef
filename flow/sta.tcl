# Timing and power of the routed calibration logic at one corner
# (openroad -exit flow/sta.tcl, with STA_CORNER, STA_LIB, STA_RESULTS and
# STA_REPORTS set by flow/run.tcl)

foreach name {STA_CORNER STA_LIB STA_RESULTS STA_REPORTS} {
    if {![info exists ::env($name)]} {
        error "$name is not set"
    }
}
set corner $::env(STA_CORNER)
set results $::env(STA_RESULTS)
set reports $::env(STA_REPORTS)

read_liberty $::env(STA_LIB)
read_db [file join $results 6_final.odb]
read_sdc [file join $results 6_final.sdc]
set_propagated_clock [all_clocks]

# The platform has one set of extraction rules, so the slow and fast corners
# read the same parasitics as the typical one.
read_spef [file join $results 6_final.spef]

proc report_to {name command} {
    global corner reports
    tee -quiet -file [file join $reports ${corner}_$name.rpt] $command
}

if {$corner eq "typ"} {
    # Inputs toggle in one clock out of ten and are high half the time. This
    # is the OpenSTA default, given here so that the report does not depend
    # on it. The clock toggles every cycle, and OpenSTA propagates the rest.
    set_power_activity -input -activity 0.1 -duty 0.5
    report_to power {report_power -digits 6}
    report_to area {report_design_area}
} else {
    foreach edge {-early -late} factor {0.95 1.05} {
        set_timing_derate $edge -cell_delay $factor
        set_timing_derate $edge -net_delay $factor
    }
    report_to setup {report_worst_slack -max -digits 4}
    report_to hold {report_worst_slack -min -digits 4}
    report_to setup_path {report_checks -path_delay max -format full_clock_expanded -digits 4}
    report_to hold_path {report_checks -path_delay min -format full_clock_expanded -digits 4}
}
