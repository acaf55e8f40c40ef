#!/usr/bin/env tclsh
# Seconds of every simulation run in a signoff output folder, summed by bench.
# A run is a folder holding a *.log.cmd file, which signoff writes as it
# starts the run; the run ends with the newest file in its folder. With no
# more runs than cores at a time, a run's seconds are about its CPU time.
#
#   tclsh bench/run_times.tcl build/signoff/pyrcal [more folders]

# run folders below root, each with its start and end in seconds
proc run_spans {root} {
    if {![file isdirectory $root]} {
        error "no folder $root"
    }
    set spans {}
    set pending [list $root]
    while {[llength $pending]} {
        set pending [lassign $pending folder]
        set commands [glob -nocomplain -types f -directory $folder *.log.cmd]
        if {[llength $commands]} {
            set start [tcl::mathfunc::min {*}[lmap path $commands {file mtime $path}]]
            set end [tcl::mathfunc::max {*}[lmap path [glob -types f -directory $folder *] {file mtime $path}]]
            set logs [lmap path $commands {string range $path 0 end-4}]
            foreach log $logs {
                if {![file exists $log]} {
                    error "$folder: no [file tail $log] beside its command"
                }
            }
            lappend spans $folder $start $end
        }
        lappend pending {*}[glob -nocomplain -types d -directory $folder *]
    }
    if {![llength $spans]} {
        error "no runs below $root"
    }
    return $spans
}

# bench (the run folder's parent, below root) to a list of run seconds
proc bench_seconds {root} {
    set root [file normalize $root]
    set benches [dict create]
    foreach {folder start end} [run_spans $root] {
        set parent [file dirname [file normalize $folder]]
        set bench [string trimleft [string range $parent [string length $root] end] /]
        if {$bench eq ""} {
            set bench [file tail $root]
        }
        dict lappend benches $bench [expr {$end - $start}]
    }
    return $benches
}

# reStructuredText table rows: bench, runs, longest run, core-minutes
proc time_table {benches} {
    set lines {}
    set total 0
    foreach bench [lsort [dict keys $benches]] {
        set seconds [dict get $benches $bench]
        set sum [tcl::mathop::+ {*}$seconds]
        set total [expr {$total + $sum}]
        lappend lines [format "%-40s %5d %8d %8.1f" $bench [llength $seconds] \
            [tcl::mathfunc::max {*}$seconds] [expr {$sum / 60.0}]]
    }
    lappend lines [format "%-40s %5s %8s %8.1f" total "" "" [expr {$total / 60.0}]]
    return $lines
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {![llength $argv]} {
        puts stderr "usage: tclsh bench/run_times.tcl SIGNOFF_FOLDER..."
        exit 2
    }
    puts [format "%-40s %5s %8s %8s" bench runs "max s" "minutes"]
    foreach root $argv {
        if {[catch {time_table [bench_seconds $root]} lines]} {
            puts stderr "run_times: $lines"
            exit 1
        }
        puts "[file tail $root]:"
        puts [join $lines "\n"]
    }
}
