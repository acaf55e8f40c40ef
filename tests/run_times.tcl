#!/usr/bin/env tclsh
# Known-answer tests of bench/run_times.tcl on run folders made here with set
# file times

set here [file dirname [file normalize [info script]]]
source [file join $here report.tcl]
source [file join $here .. bench run_times.tcl]
set misses [read_misses $here]

set scratch [file join $here .. build tests run_times]
file delete -force $scratch

# a run folder with its command written at start and its files at end
proc make_run {folder start end {files {run.log run.sp}}} {
    file mkdir $folder
    foreach name [concat run.log.cmd $files] {
        close [open [file join $folder $name] w]
    }
    file mtime [file join $folder run.log.cmd] $start
    foreach name $files {
        file mtime [file join $folder $name] $end
    }
}

set t0 1800000000
# two cal runs of 60 and 180 s, the longer one listed first by name
make_run $scratch/known/spec/cal/a_long $t0 [expr {$t0 + 180}]
make_run $scratch/known/spec/cal/b_short [expr {$t0 + 10}] [expr {$t0 + 70}]
# and two trim runs of 30 and 90 s, the shorter one first
make_run $scratch/known/spec/trim/a_short [expr {$t0 + 5}] [expr {$t0 + 35}]
make_run $scratch/known/spec/trim/b_long [expr {$t0 + 5}] [expr {$t0 + 95}]
# a run whose log was never written
make_run $scratch/no_log/spec/cal/tt $t0 [expr {$t0 + 60}] {run.sp}
file mkdir $scratch/empty/spec

# case, folder, expected table or "error"
set cases [list \
    run_times_known $scratch/known [list \
        [format "%-40s %5d %8d %8.1f" spec/cal 2 180 4.0] \
        [format "%-40s %5d %8d %8.1f" spec/trim 2 90 2.0] \
        [format "%-40s %5s %8s %8.1f" total "" "" 6.0]] \
    run_times_no_log $scratch/no_log error \
    run_times_no_runs $scratch/empty error \
    run_times_missing $scratch/missing error]

set failed 0
foreach {name folder expected} $cases {
    if {[catch {time_table [bench_seconds $folder]} result]} {
        set seen "error: $result"
        set pass [expr {$expected eq "error"}]
    } else {
        set seen [join [lmap line $result {regsub -all {\s+} $line " "}] "; "]
        set pass [expr {$result eq $expected}]
    }
    incr failed [report_case $name $pass $seen $misses]
}
file delete -force $scratch
puts "[expr {[llength $cases] / 3}] cases, $failed failed"
exit [expr {$failed > 0}]
