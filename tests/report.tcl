# Shared by the known-answer drivers: listed misses and the line for each case

# cases that fail today, with their reason; they are printed, not counted
proc read_misses {here} {
    set misses {}
    set miss_file [file join $here known_misses.txt]
    if {[file exists $miss_file]} {
        set handle [open $miss_file]
        foreach line [split [read $handle] "\n"] {
            if {[regexp {^\s*([A-Za-z0-9_]+)\s+(.*)$} $line -> name reason]} {
                dict set misses $name $reason
            }
        }
        close $handle
    }
    return $misses
}

# prints the case's line and returns 1 when it counts as a failure
proc report_case {name pass seen misses {expected ""}} {
    if {$pass} {
        puts "pass  $name ($seen)"
    } elseif {[dict exists $misses $name]} {
        puts "miss  $name ($seen): [dict get $misses $name]"
    } else {
        set tail [expr {$expected eq "" ? "" : ", expected $expected"}]
        puts "FAIL  $name ($seen$tail)"
        return 1
    }
    return 0
}
