#!/usr/bin/env tclsh
# Known-answer tests of layout/check_rules.py on layouts built from tests/cases/rules_*.txt

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
set checker [file join $root layout check_rules.py]
set work [file join $root build tests rules]
set python python3
if {[info exists env(PYTHON_EXE)] && $env(PYTHON_EXE) ne ""} {
    set python $env(PYTHON_EXE)
}
set rules {LU.b M1.e M1.f M2.e M2.f M3.e M3.f M4.e M4.f M5.e M5.f TM2.bR}
set tolerance 0.005

file mkdir $work
set cases [lsort [glob -nocomplain -directory [file join $here cases] rules_*.txt]]
if {[llength $cases] == 0} {
    puts "FAIL  no rules_*.txt cases"
    exit 1
}

# listed misses
source [file join $here report.tcl]
set misses [read_misses $here]

# GDS writer, fed one "layer datatype x1 y1 x2 y2" line a box on stdin
set builder {
import sys
import klayout.db as db
layout = db.Layout()
layout.dbu = 0.001
if sys.argv[2] != "nocell":
    top = layout.create_cell("rules_case")
    if sys.argv[2] == "textonly":
        top.shapes(layout.layer(8, 25)).insert(db.DText("VSS", 0, 0))
    for line in sys.stdin:
        layer, datatype, x1, y1, x2, y2 = line.split()
        index = layout.layer(int(layer), int(datatype))
        top.shapes(index).insert(db.DBox(float(x1), float(y1), float(x2), float(y2)))
layout.write(sys.argv[1])
}

proc read_case {path} {
    set case [dict create boxes {} input gds text {} expects {} error 0]
    set handle [open $path]
    set lines [split [read $handle] "\n"]
    close $handle
    set number 0
    foreach line $lines {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        set words [regexp -all -inline {\S+} $line]
        set number_pattern {^-?[0-9]+(\.[0-9]+)?$}
        switch -- [lindex $words 0] {
            box {
                if {[llength $words] != 6
                    || ![regexp {^([0-9]+)/([0-9]+)$} [lindex $words 1] -> layer datatype]} {
                    error "line $number: bad box"
                }
                foreach value [lrange $words 2 end] {
                    if {![regexp $number_pattern $value]} {
                        error "line $number: bad coordinate $value"
                    }
                }
                dict lappend case boxes [concat $layer $datatype [lrange $words 2 end]]
            }
            input {
                if {[lindex $words 1] ni {missing garbled truncated nocell textonly} || [llength $words] != 2} {
                    error "line $number: bad input"
                }
                dict set case input [lindex $words 1]
            }
            text {
                dict append case text "[string range $line 5 end]\n"
            }
            expect {
                if {$words eq "expect error"} {
                    dict set case error 1
                } elseif {[lindex $words 1] in $::rules} {
                    dict lappend case expects [lrange $words 1 end]
                } else {
                    error "line $number: bad expect"
                }
            }
            default {
                error "line $number: unknown directive [lindex $words 0]"
            }
        }
    }
    if {![dict get $case error] && [llength [dict get $case expects]] == 0} {
        error "no expect line"
    }
    return $case
}

proc build_input {case name} {
    set gds [file join $::work $name.gds]
    file delete -force $gds
    switch -- [dict get $case input] {
        missing {
            return $gds
        }
        garbled {
            set handle [open $gds w]
            puts -nonewline $handle [dict get $case text]
            close $handle
            return $gds
        }
    }
    set boxes [join [dict get $case boxes] "\n"]
    exec $::python -c $::builder $gds [dict get $case input] << $boxes
    if {[dict get $case input] eq "truncated"} {
        set size [file size $gds]
        set handle [open $gds r+]
        chan truncate $handle [expr {$size / 2}]
        close $handle
    }
    return $gds
}

proc run_checker {gds} {
    set status 0
    if {[catch {exec timeout 300 $::python $::checker $gds 2>@1} output]} {
        if {[lindex $::errorCode 0] eq "CHILDSTATUS"} {
            set status [lindex $::errorCode 2]
        } else {
            set status -1
        }
    }
    return [list $status $output]
}

proc near {seen wanted} {
    expr {[string is double -strict $seen] && abs($seen - $wanted) <= $::tolerance}
}

# one expect line against one rule's result; returns "" when it holds
proc judge {expect results places} {
    set rule [lindex $expect 0]
    if {![dict exists $results $rule]} {
        return "no $rule line"
    }
    lassign [dict get $results $rule] verdict figure
    set rest [lrange $expect 1 end]
    if {[lindex $rest 0] eq "at"} {
        lassign $rest -> x y
        foreach place [dict get $places $rule] {
            lassign $place px py
            if {[near $px $x] && [near $py $y]} {
                return ""
            }
        }
        return "no $rule violation at ($x, $y)"
    }
    if {[lindex $rest 0] ne $verdict} {
        return "$rule $verdict, expected [lindex $rest 0]"
    }
    set rest [lrange $rest 1 end]
    while {[llength $rest] > 0} {
        set key [lindex $rest 0]
        switch -- $key {
            none {
                if {![string match "no *" $figure]} {
                    return "$rule has a figure, expected none"
                }
                set rest [lrange $rest 1 end]
                continue
            }
            distance {set pattern {largest distance ([0-9.]+) um}}
            space {set pattern {smallest space ([0-9.]+) um}}
            violations {set pattern {([0-9]+) violat}}
            default {return "unknown key $key"}
        }
        set wanted [lindex $rest 1]
        if {![regexp $pattern $figure -> seen]} {
            return "$rule has no $key"
        }
        if {$key eq "violations" ? $seen != $wanted : ![near $seen $wanted]} {
            return "$rule $key $seen, expected $wanted"
        }
        set rest [lrange $rest 2 end]
    }
    return ""
}

proc check_case {case gds} {
    lassign [run_checker $gds] status output
    set results {}
    set places {}
    set errors {}
    foreach line [split $output "\n"] {
        if {[regexp {^\S+ (\S+) (pass|FAIL) (.*)$} $line -> rule verdict figure]} {
            dict set results $rule [list $verdict $figure]
        } elseif {[regexp {^\S+ (\S+) violation at \(([-0-9.]+), ([-0-9.]+)\) um} $line -> rule x y]} {
            dict lappend places $rule [list $x $y]
        } elseif {[regexp {^\S+ error (.*)$} $line -> message]} {
            lappend errors $message
        }
    }

    if {[dict get $case error]} {
        if {$status == 2 && [llength $errors] > 0 && [dict size $results] == 0} {
            return [list 1 "error: [lindex $errors 0]"]
        }
        return [list 0 "exit $status, expected an input error"]
    }

    if {[llength $errors] > 0} {
        return [list 0 "error: [lindex $errors 0]"]
    }
    set mentioned {}
    set seen {}
    foreach expect [dict get $case expects] {
        set problem [judge $expect $results $places]
        if {$problem ne ""} {
            return [list 0 $problem]
        }
        set rule [lindex $expect 0]
        if {$rule ni $mentioned} {
            lappend mentioned $rule
            lappend seen "$rule [join [dict get $results $rule]]"
        }
    }
    set failures 0
    foreach rule $::rules {
        if {![dict exists $results $rule]} {
            return [list 0 "no $rule line"]
        }
        set verdict [lindex [dict get $results $rule] 0]
        if {$verdict eq "FAIL"} {
            incr failures
        }
        if {$rule ni $mentioned && $verdict ne "pass"} {
            return [list 0 "$rule FAIL unexpectedly: [lindex [dict get $results $rule] 1]"]
        }
    }
    if {$status != ($failures > 0)} {
        return [list 0 "exit $status with $failures failed rules"]
    }
    return [list 1 [join $seen "; "]]
}

set failed 0
foreach path $cases {
    set name [file rootname [file tail $path]]
    if {[catch {
        set case [read_case $path]
        set gds [build_input $case $name]
        check_case $case $gds
    } result]} {
        set result [list 0 "case error: [lindex [split $result "\n"] 0]"]
    }
    lassign $result pass seen

    incr failed [report_case $name $pass $seen $misses]
}

puts "[llength $cases] cases, $failed failed"
exit [expr {$failed > 0}]
