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

# Runs one known-answer case: the script, in the caller's scope, against the
# expected result, or against an error where expected is "error". Returns 1
# when the case counts as a failure.
proc known_answer {name expected script misses} {
    if {[catch {uplevel 1 $script} result]} {
        set seen "error: $result"
        set pass [expr {$expected eq "error"}]
    } else {
        set seen [string map {"\n" "; "} $result]
        set pass [expr {$result eq $expected}]
    }
    return [report_case $name $pass $seen $misses [string map {"\n" "; "} $expected]]
}

# numbers agree to 6 digits, words exactly
proc agrees {result expected} {
    if {[llength $result] != [llength $expected]} {
        return 0
    }
    foreach seen $result wanted $expected {
        if {[string is double -strict $seen] && [string is double -strict $wanted]} {
            if {abs($seen - $wanted) > 1e-6 * max(1.0, abs($wanted))} {
                return 0
            }
        } elseif {$seen ne $wanted} {
            return 0
        }
    }
    return 1
}
