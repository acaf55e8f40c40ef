# Bipolar instances of a run, to be started off in a later operating point

# Returns the bipolar instances whose internal nodes an ngspice ASCII raw file
# lists, sorted and each once: v(q.xbg1.x0.qnpn13g2#collci) gives
# q.xbg1.x0.qnpn13g2. Fails on a missing or unreadable file, on a file that is
# not an ASCII raw file, on a variable list that disagrees with the header's
# count, and on a file with no such node.
proc raw_bipolar_instances {path} {
    if {![file readable $path]} {
        error "no raw file $path"
    }
    set handle [open $path]
    set header {}
    while {[gets $handle line] >= 0 && $line ne "Values:"} {
        lappend header $line
    }
    close $handle

    set text [join $header "\n"]
    if {![regexp -line {^No\. Variables:\s*(\d+)$} $text -> count]} {
        error "$path: no variable count"
    }
    set start [lsearch -exact $header "Variables:"]
    if {$start < 0 || $line ne "Values:"} {
        error "$path: not an ASCII raw file"
    }

    set listed 0
    set instances {}
    foreach entry [lrange $header [expr {$start + 1}] end] {
        # index, name, type, and any attributes as key=value (dims=1)
        if {[llength $entry] < 3 || [llength [lsearch -all -inline -not -regexp \
                [lrange $entry 3 end] {^[a-z]+=\S+$}]]} {
            error "$path: unreadable variable line '$entry'"
        }
        incr listed
        if {[regexp {^v\((q\.[^#()]+)#[^()]+\)$} [lindex $entry 1] -> instance]} {
            lappend instances $instance
        }
    }
    if {$listed != $count} {
        error "$path: $listed variables listed, the header says $count"
    }
    if {[llength $instances] == 0} {
        error "$path: no bipolar internal nodes"
    }
    return [lsort -unique $instances]
}

# ngspice control lines that start each instance off, so the first Newton
# iterations of an operating point take its junctions at 0 V
proc off_lines {instances} {
    set lines {}
    foreach instance $instances {
        lappend lines "alter @$instance\[off\]=1"
    }
    return [join $lines "\n"]
}

# Reads the output of a trial operating point run with Newton iteration alone
# (no gmin, source or transient fallback) that echoes "start_vref = number"
# once converged. Returns "default" when Newton converged from ngspice's own
# junction guess, "off" when it failed, and an error when the output shows
# neither or both.
proc junction_start {output} {
    set converged 0
    foreach {line value} [regexp -all -inline -line {^start_vref = (\S+)$} $output] {
        set converged [expr {[string is double -strict $value]
                && [regexp {^[-+]?[0-9.]} $value]}]
    }
    set failed [regexp -line {^DC solution failed} $output]
    if {$converged && !$failed} {
        return default
    }
    if {$failed && !$converged} {
        return off
    }
    error "the trial operating point neither converged nor failed plainly"
}
