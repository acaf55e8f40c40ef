# Figures read from the reports of the flow and of flow/sta.tcl

proc read_report {path} {
    if {![file isfile $path]} {
        error "[file tail $path] is missing"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

proc report_lines {text} {
    set lines {}
    foreach line [split $text "\n"] {
        set line [string trim $line]
        if {$line ne ""} {
            lappend lines $line
        }
    }
    return $lines
}

proc is_number {text} {
    return [regexp {^[-+]?[0-9]+(\.[0-9]*)?([eE][-+]?[0-9]+)?$} $text]
}

# worst slack in ns from report_worst_slack, with check max (setup) or min (hold)
proc worst_slack {check path} {
    set lines [report_lines [read_report $path]]
    if {[llength $lines] != 1
        || ![regexp "^worst slack $check (\\S+)\$" [lindex $lines 0] -> value]} {
        error "[file tail $path] holds no worst $check slack line"
    }
    if {![is_number $value]} {
        error "[file tail $path]: worst $check slack $value is not a number"
    }
    return $value
}

# the smallest slack over the corners' reports
proc worst_over_corners {check args} {
    set paths $args
    if {[llength $paths] == 0} {
        error "no corner reports"
    }
    set worst ""
    foreach path $paths {
        set slack [worst_slack $check $path]
        if {$worst eq "" || $slack < $worst} {
            set worst $slack
        }
    }
    return $worst
}

# Violations in the detailed router's DRC report. A clean route leaves the
# report empty, so the count is also taken from the last iteration in the
# router's log, and the two must agree.
proc route_violations {report log} {
    set count 0
    set expected type
    foreach line [report_lines [read_report $report]] {
        switch -regexp -- $line {
            {^violation type: \S} {
                if {$expected ne "type"} {
                    error "[file tail $report]: violation without its bbox"
                }
                incr count
                set expected srcs
            }
            {^srcs:} {
                if {$expected ne "srcs"} {
                    error "[file tail $report]: srcs line out of place"
                }
                set expected bbox
            }
            {^bbox = \([-0-9., ]+\) - \([-0-9., ]+\) on Layer \S+$} {
                if {$expected ne "bbox"} {
                    error "[file tail $report]: bbox line out of place"
                }
                set expected type
            }
            default {
                error "[file tail $report]: unexpected line \"$line\""
            }
        }
    }
    if {$expected ne "type"} {
        error "[file tail $report] ends inside a violation"
    }

    set text [read_report $log]
    set counts [regexp -all -inline -line {^\[INFO DRT-0199\]\s+Number of violations = ([0-9]+)\.$} $text]
    if {[llength $counts] == 0 || ![regexp -line {^\[INFO DRT-0198\] Complete detail routing\.$} $text]} {
        error "[file tail $log] shows no finished detailed route"
    }
    set logged [lindex $counts end]
    if {$logged != $count} {
        error "[file tail $report] lists $count violations, [file tail $log] $logged"
    }
    return $count
}

# total power in uW from report_power
proc total_power_uw {path} {
    set lines [report_lines [read_report $path]]
    if {[lsearch -regexp $lines {^Power +Power +Power +Power \(Watts\)$}] < 0} {
        error "[file tail $path] has no power header in watts"
    }
    set totals [lsearch -all -inline -regexp $lines {^Total\s}]
    if {[llength $totals] != 1} {
        error "[file tail $path] holds no single total line"
    }
    set words [regexp -all -inline {\S+} [lindex $totals 0]]
    if {[llength $words] != 6 || [lindex $words 5] ne "100.0%"} {
        error "[file tail $path]: garbled total line"
    }
    set watts [lindex $words 4]
    if {![is_number $watts]} {
        error "[file tail $path]: total power $watts is not a number"
    }
    return [expr {$watts * 1e6}]
}

# standard-cell area in um2 from report_design_area
proc design_area_um2 {path} {
    set lines [report_lines [read_report $path]]
    if {[llength $lines] != 1
        || ![regexp {^Design area (\S+) um\^2 \S+% utilization\.$} [lindex $lines 0] -> area]
        || ![is_number $area]} {
        error "[file tail $path] holds no design area line"
    }
    return $area
}
