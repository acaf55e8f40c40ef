#!/usr/bin/env tclsh
# Replica and sense current at each strobe of a calibration against the held trial codes

source [file join [file dirname [file normalize [info script]]] run_figures.tcl]

# VREF in mV, to turn a sense voltage error into a current error
set vref_mv 1200.0

# One row for each strobe, bit 5 first: bit, code, whether the search kept
# the bit and whether the held code would (V(REXT) above VCMP), V(sense) -
# VREF at the strobe and held (mV), V(REXT) - VCMP at the strobe (mV), then
# in % the V-to-I loop, the trim gates, the pad, the state shift and their
# sum, the replica current at the strobe against the held state of its code.
proc strobe_rows {strobe_log held_log} {
    global vref_mv
    set strobe [read_run_log $strobe_log]
    set held [read_run_log $held_log]
    set final [one_figure $strobe code $strobe_log]
    if {$final != int($final) || $final < 0 || $final > 63} {
        error "$strobe_log: code is $final"
    }
    set rows {}
    foreach bit {5 4 3 2 1 0} {
        set code [one_figure $strobe code_b$bit $strobe_log]
        set held_code [one_figure $held code_b$bit $held_log]
        if {$code != $held_code} {
            error "bit $bit tried code $code in $strobe_log and $held_code in $held_log"
        }
        set sense [one_figure $strobe sense_b${bit}_mv $strobe_log]
        set rext [one_figure $strobe rext_b${bit}_v $strobe_log]
        set rext_above [one_figure $strobe rext_b${bit}_mv $strobe_log]
        set iout [one_figure $strobe iout_b${bit}_ua $strobe_log]
        set sense_on [one_figure $held sense_b${bit}_on_mv $held_log]
        set sense_off [one_figure $held sense_b${bit}_off_mv $held_log]
        set rext_on [one_figure $held rext_b${bit}_on_v $held_log]
        set iout_on [one_figure $held iout_b${bit}_on_ua $held_log]
        set iout_off [one_figure $held iout_b${bit}_off_ua $held_log]
        set held_above [one_figure $held rext_b${bit}_on_mv $held_log]
        foreach {name value} [list "V(REXT) at the strobe" $rext "held V(REXT)" $rext_on \
                                  "held IOUT" $iout_on "IOUT with the replica off" $iout_off] {
            if {$value <= 0} {
                error "code $code: $name is $value, the replica or the output is off"
            }
        }

        # The output leg follows the gate as the replica does, so its current
        # splits the settling of the mirror from the pad's lag on REXT.
        set mirror [expr {($iout / $iout_on - 1) * 100}]
        set loop [expr {($sense - $sense_on) / $vref_mv * 100}]
        set pad [expr {($rext / $rext_on - 1) * 100 - $mirror}]
        set shift [expr {($iout_on / $iout_off - 1) * 100}]
        set total [expr {($rext / $rext_on * $iout_on / $iout_off - 1) * 100}]
        set kept [expr {(int($final) >> $bit) & 1}]
        lappend rows [list $bit [expr {int($code)}] $kept [expr {$held_above > 0}] \
            $sense $sense_off $rext_above $loop [expr {$mirror - $loop}] $pad $shift $total]
    }
    return $rows
}

# the row whose replica error is largest in size
proc worst_row {rows} {
    set worst [lindex $rows 0]
    foreach row $rows {
        if {abs([lindex $row end]) > abs([lindex $worst end])} {
            set worst $row
        }
    }
    return $worst
}

# the first bit whose held code decides otherwise than the search, or "none":
# up to there the held-code search tries the same codes
proc first_difference {rows} {
    foreach row $rows {
        if {[lindex $row 2] != [lindex $row 3]} {
            return [lindex $row 0]
        }
    }
    return none
}

proc print_rows {rows} {
    puts [format "%-4s %-5s %-5s %-5s %9s %9s %10s %8s %8s %8s %8s %8s" bit code kept held \
        sense_mv held_mv rext_mv loop_pct gate_pct pad_pct shift_pct total_pct]
    foreach row $rows {
        puts [format "%-4d %-5d %-5d %-5d %9.3f %9.3f %10.3f %8.3f %8.3f %8.3f %8.3f %8.3f" {*}$row]
    }
    set worst [worst_row $rows]
    puts [format "worst_pct = %.4f (bit %d)" [lindex $worst end] [lindex $worst 0]]
    puts "held_differs_at = [first_difference $rows]"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set usage "usage: cal_strobe.tcl code RUN_LOG | table STROBE_LOG HELD_LOG"
    set command [lindex $argv 0]
    if {$command eq "code" && [llength $argv] == 2} {
        set path [lindex $argv 1]
        set status [catch {
            set code [one_figure [read_run_log $path] code $path]
            if {$code != int($code) || $code < 0 || $code > 63} {
                error "$path: code is $code"
            }
            puts [expr {int($code)}]
        } message]
    } elseif {$command eq "table" && [llength $argv] == 3} {
        set status [catch {print_rows [strobe_rows {*}[lrange $argv 1 2]]} message]
    } else {
        set status 1
        set message $usage
    }
    if {$status} {
        puts stderr $message
        exit 1
    }
}
