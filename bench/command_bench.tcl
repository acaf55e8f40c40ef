# Shared procedures of the Tcl command benches (bgloop, model)

proc fail {message} {
    puts "Error: $message"
    exit 1
}

# the run folder and the netlists that signoff writes for this corner
proc signoff_paths {} {
    foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR} {
        if {![info exists ::env($name)]} {
            fail "$name is not set; signoff runs this bench"
        }
    }
    return [list $::env(SIGNOFF_HEADER) $::env(SIGNOFF_NETLIST) $::env(SIGNOFF_DIR)]
}

proc write_file {path text} {
    set handle [open $path w]
    puts $handle $text
    close $handle
}

# Runs ngspice on a deck in the current folder and returns its output. A failed
# run, or any error line in its output, raises an error.
proc run_ngspice {deck} {
    set log [file rootname $deck].log
    set status [catch {exec ngspice -b $deck > $log 2>@1} message]
    set handle [open $log]
    set output [read $handle]
    close $handle
    set errors [regexp -all -inline -line {^.*(?:Error|error:|Timestep too small|aborted).*$} $output]
    if {$status || [llength $errors]} {
        error "[file tail $deck]: [expr {[llength $errors] ? [lindex $errors 0] : $message}]"
    }
    return $output
}

# the same, and a failure ends the bench
proc ngspice {deck} {
    if {[catch {run_ngspice $deck} output]} {
        fail $output
    }
    return $output
}

# Values echoed as "name = number" by a run, as a dict. Every name asked for
# must be there exactly once, with a number. The lines of ngspice's meas pad
# the name and are not read.
proc printed_values {output names} {
    set values [dict create]
    foreach name $names {
        set found [regexp -all -inline -line "^$name = (\\S+)$" $output]
        if {[llength $found] != 2} {
            fail "[expr {[llength $found] ? {more than one} : {no}}] value of $name in the run's output"
        }
        set value [lindex $found 1]
        if {![string is double -strict $value]} {
            fail "$name is not a number: $value"
        }
        dict set values $name $value
    }
    return $values
}
