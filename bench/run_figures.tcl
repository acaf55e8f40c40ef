#!/usr/bin/env tclsh
# Figures that the benches of a signoff run printed, read from each run's log

# every "name = number" line of a run log, as name -> list of values
proc read_run_log {path} {
    if {![file isfile $path]} {
        error "no run log $path"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle

    set figures [dict create]
    foreach line [split $text "\n"] {
        # a voided run can still print figures, and none of them may be drawn
        if {[string match Error* $line]} {
            return -code error -errorcode {RUN_FIGURES VOIDED} \
                "$path: the run printed \"[string trim $line]\""
        }
        if {![regexp {^([a-z][a-z0-9_]*) = (\S+)$} $line -> name value]} {
            continue
        }
        if {![string is double -strict $value] || $value != $value
                || abs($value) > 1e300} {
            error "$path: $name is not a number: $value"
        }
        dict lappend figures $name $value
    }
    return $figures
}

proc one_figure {figures name path} {
    if {![dict exists $figures $name]} {
        error "$path: no figure $name"
    }
    set values [dict get $figures $name]
    if {[llength $values] != 1} {
        error "$path: $name printed [llength $values] times"
    }
    return [lindex $values 0]
}

# the figures of one curve, indexed from 0 in the name (format like iout_t%02d_ua)
proc figure_series {figures pattern count path} {
    set values {}
    for {set index 0} {$index < $count} {incr index} {
        lappend values [one_figure $figures [format $pattern $index] $path]
    }
    if {[dict exists $figures [format $pattern $count]]} {
        error "$path: more than $count points of $pattern"
    }
    return $values
}

# A deck's run writes run.log, and a command bench's run command.log.
proc run_log {run bench corner} {
    set folder [file join $run spec $bench $corner]
    if {[file exists [file join $folder command.log]] && ![file exists [file join $folder run.log]]} {
        return [file join $folder command.log]
    }
    return [file join $folder run.log]
}

# curve name, x list and y list of every datasheet curve that a bench's log holds
proc bench_curves {bench path} {
    set figures [read_run_log $path]
    switch -- $bench {
        tempco {
            return [list tempco [figure_series $figures t_t%02d_c 11 $path] \
                [figure_series $figures iout_t%02d_ua 11 $path]]
        }
        dcsweep {
            return [list \
                line [figure_series $figures vdda_line%02d_v 13 $path] \
                [figure_series $figures iout_line%02d_ua 13 $path] \
                compliance [figure_series $figures vout_compliance%02d_v 13 $path] \
                [figure_series $figures iout_compliance%02d_ua 13 $path]]
        }
        trim {
            set codes {}
            for {set code 0} {$code < 64} {incr code} {
                lappend codes $code
            }
            return [list trim $codes [figure_series $figures rs_code%02d_kohm 64 $path]]
        }
        cal {
            set count [one_figure $figures record_points $path]
            if {$count != int($count) || $count < 2} {
                error "$path: record_points is $count"
            }
            set count [expr {int($count)}]
            set times [figure_series $figures time_s%03d_us $count $path]
            return [list \
                cal_rext $times [figure_series $figures vrext_s%03d_v $count $path] \
                cal_code $times [figure_series $figures code_s%03d $count $path] \
                cal_done $times [figure_series $figures done_s%03d $count $path] \
                cal_end [list [one_figure $figures t_done_us $path]] \
                [list [one_figure $figures code $path]]]
        }
    }
    error "no datasheet curves from the bench $bench"
}

# every curve of the datasheet as curve, corner, x list and y list
# The calibration record is drawn at the typical corner alone.
proc datasheet_curves {run} {
    set curves {}
    foreach corner {tt ss_cold ff_hot} {
        foreach bench {tempco dcsweep trim} {
            foreach {curve xs ys} [bench_curves $bench [run_log $run $bench $corner]] {
                lappend curves $curve $corner $xs $ys
            }
        }
    }
    foreach {curve xs ys} [bench_curves cal [run_log $run cal tt]] {
        lappend curves $curve tt $xs $ys
    }
    return $curves
}

# one line a point: curve, corner, x, y
proc print_curves {curves} {
    foreach {curve corner xs ys} $curves {
        foreach x $xs y $ys {
            puts "$curve $corner $x $y"
        }
    }
}

# mean, sigma (n - 1) and the numbers of the least and the greatest sample
proc sample_summary {values} {
    set count [llength $values]
    if {$count < 2} {
        error "[llength $values] samples, at least 2 are needed"
    }
    set sum 0.0
    foreach value $values {
        set sum [expr {$sum + $value}]
    }
    set mean [expr {$sum / $count}]
    set squares 0.0
    foreach value $values {
        set squares [expr {$squares + ($value - $mean) ** 2}]
    }
    set sigma [expr {sqrt($squares / ($count - 1))}]

    set least 0
    set greatest 0
    for {set index 1} {$index < $count} {incr index} {
        if {[lindex $values $index] < [lindex $values $least]} {
            set least $index
        }
        if {[lindex $values $index] > [lindex $values $greatest]} {
            set greatest $index
        }
    }
    return [list $mean $sigma [expr {$least + 1}] [expr {$greatest + 1}]]
}

# One figure of every mismatch sample of a bench at a corner, and their summary,
# as the report's text and the number of voided samples. A sample whose log
# holds an ngspice error is listed as voided and left out of the summary.
proc samples_report {run bench corner name count} {
    set path [run_log $run $bench $corner]
    set nominal [one_figure [read_run_log $path] $name $path]
    set lines [list "$bench $name at $corner" "nominal   $nominal"]

    set values {}
    set numbers {}
    set voided 0
    for {set sample 1} {$sample <= $count} {incr sample} {
        set path [run_log $run $bench ${corner}_sample_$sample]
        if {[catch {read_run_log $path} figures options]} {
            if {[dict get $options -errorcode] ne {RUN_FIGURES VOIDED}} {
                return -options $options $figures
            }
            lappend lines [format "sample %-2d voided, %s" $sample $figures]
            incr voided
            continue
        }
        set value [one_figure $figures $name $path]
        lappend values $value
        lappend numbers $sample
        lappend lines [format "sample %-2d $value" $sample]
    }
    if {[file exists [run_log $run $bench ${corner}_sample_[expr {$count + 1}]]]} {
        error "$run holds more than $count samples of $bench at $corner"
    }

    lassign [sample_summary $values] mean sigma least greatest
    lappend lines [format "mean %.4g, sigma %.4g over %d of %d samples" \
        $mean $sigma [llength $values] $count]
    lappend lines "least [lindex $values $least-1] (sample [lindex $numbers $least-1]),\
        greatest [lindex $values $greatest-1] (sample [lindex $numbers $greatest-1])"
    return [list [join $lines "\n"] $voided]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set usage "usage: run_figures.tcl curves RUN | samples RUN BENCH CORNER FIGURE COUNT"
    set command [lindex $argv 0]
    if {$command eq "curves" && [llength $argv] == 2} {
        set status [catch {print_curves [datasheet_curves [lindex $argv 1]]} message]
    } elseif {$command eq "samples" && [llength $argv] == 6
              && [string is integer -strict [lindex $argv 5]]} {
        set status [catch {
            lassign [samples_report {*}[lrange $argv 1 end]] text voided
            puts $text
            if {$voided > 0} {
                error "$voided of [lindex $argv 5] samples voided"
            }
        } message]
    } else {
        puts stderr $usage
        exit 2
    }
    if {$status} {
        puts stderr "run_figures: $message"
        exit 1
    }
}
