# Node voltages of the last point of an ngspice ASCII raw file, written out as
# .nodeset lines. Used by bench/bgloop.tcl to start a DC operating point from
# the end of a power-up.

# Returns a dict of node name to volts. Fails on a missing or unreadable file,
# on a file that is not an ASCII raw file, and on a last point with fewer
# values than the header lists.
proc raw_last_voltages {path} {
    if {![file readable $path]} {
        error "no raw file $path"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle

    if {![regexp -line {^No\. Variables:\s*(\d+)$} $text -> count]
            || ![regexp -line {^No\. Points:\s*(\d+)$} $text -> points]} {
        error "$path: no variable or point count"
    }
    set variables_at [string first "\nVariables:\n" $text]
    set values_at [string first "\nValues:\n" $text]
    if {$variables_at < 0 || $values_at < $variables_at} {
        error "$path: not an ASCII raw file"
    }
    if {$points < 1} {
        error "$path: no points"
    }

    # variables: index, name, type
    set names {}
    set types {}
    set lines [split [string range $text [expr {$variables_at + 12}] $values_at] "\n"]
    foreach line $lines {
        if {[llength $line] >= 3} {
            lappend names [lindex $line 1]
            lappend types [lindex $line 2]
        }
    }
    if {[llength $names] != $count} {
        error "$path: [llength $names] variables listed, the header says $count"
    }

    # values: each point is its index and then one value a variable
    set words [regexp -all -inline {\S+} [string range $text [expr {$values_at + 9}] end]]
    set per_point [expr {$count + 1}]
    if {[llength $words] != $points * $per_point} {
        error "$path: [llength $words] words of values, $points points of $per_point expected"
    }
    set last [lrange $words end-[expr {$count - 1}] end]
    if {[lindex $words end-$count] != $points - 1} {
        error "$path: the last point is not numbered [expr {$points - 1}]"
    }

    set voltages [dict create]
    foreach name $names type $types value $last {
        if {$type ne "voltage"} {continue}
        if {![string is double -strict $value]} {
            error "$path: $name reads '$value'"
        }
        regexp {^[vV]\((.*)\)$} $name -> name
        # nodes inside the kit's device models, which a nodeset cannot name
        if {[string first "#" $name] >= 0 || [string match {[nq].*} $name]} {continue}
        dict set voltages $name $value
    }
    if {[dict size $voltages] == 0} {
        error "$path: no node voltages"
    }
    return $voltages
}

# .nodeset lines for the voltages, one node a line
proc nodeset_lines {voltages} {
    set lines {}
    dict for {name value} $voltages {
        lappend lines ".nodeset v($name)=$value"
    }
    return [join $lines "\n"]
}
