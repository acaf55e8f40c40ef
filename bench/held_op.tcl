# Shared procedures of the held-code command benches (tempco, psrr)
#
# The whole circuit has no DC operating point that ngspice finds from zero, so
# one power-up transient at the reset code gives the nodesets. Each trial code
# of the search is then a DC operating point reached by Newton iteration from
# that state, and each temperature one reached from its solved neighbour.
# Where Newton iteration does not converge (ff_hot), the bench falls back to
# its power-up deck, in which every trial and temperature powers the circuit
# up from zero.

set held_bench [file dirname [file normalize [info script]]]
source [file join $held_bench command_bench.tcl]
source [file join $held_bench raw_nodesets.tcl]
source [file join $held_bench bipolar_off.tcl]

# nodes that the operating point at the power-up's own code must reproduce
set held_nodes {xdut.vref xdut.vcmp xdut.base xdut.c1 xdut.c2 xdut.ptat xdut.sense xdut.gate rext}

# Writes a deck with the corner's header and netlist, set by the caller from
# signoff_paths, and runs it in the run folder.
proc held_deck {name title lines} {
    global header netlist
    write_file $name.sp [join [concat [list $title ".include \"$header\"" ".include \"$netlist\""] \
        $lines [list ".end"]] "\n"]
    return [run_ngspice $name.sp]
}

# Power-up from zero at the reset code with the replica on, the first trial of
# the search. Returns the node voltages of its last point.
proc held_power_up {} {
    global held_bench
    if {[catch {held_deck powerup "held-code power-up" [list \
            ".include \"$held_bench/held_code.inc\"" \
            "vdda_source vdda_src 0 dc {vdd} pwl(0 0 1u 0 11u {vdd})" \
            "vout iout_src 0 dc 1.5 pwl(0 0 1u 0 11u 1.5)" \
            ".control" \
            "set num_threads=1" \
            "set filetype=ascii" \
            "alter vrep_en dc = \$&vddd_v" \
            "* 5 ns largest step, as in the power-up decks" \
            "tran 10n 25u 24.9u 5n uic" \
            "let t_last = time\[length(time) - 1\]" \
            "if t_last lt 24.99u" \
            "  echo \"Error: the power-up stopped at \$&t_last s\"" \
            "end" \
            "write powerup.raw" \
            ".endc"]} message]} {
        fail $message
    }
    if {[catch {raw_last_voltages powerup.raw} voltages]} {
        fail $voltages
    }
    if {![dict exists $voltages xdut.vref]} {
        fail "the power-up wrote no VREF"
    }
    return $voltages
}

# An operating-point deck from the nodesets file given, which raises an error
# unless every operating point converged by Newton iteration. Supplies are
# plain DC, since a ramped source would be solved at its 0 V start. vref_ref
# is the power-up's VREF for check_conducting.inc.
proc held_op_deck {name title nodesets vref_ref sources control} {
    # The kit's VBIC npn at 85 C and a few tens of nA cycles in Newton
    # iteration from ngspice's own junction guess (doc/failures.rst, the
    # bandgap loop at ff_hot). A point that fails is solved again with every
    # npn of the power-up started off; off is no cure everywhere, so the
    # default start goes first.
    if {![catch {held_op_try $name $title $nodesets $vref_ref $sources $control {}} output]} {
        return $output
    }
    set default_start $output
    if {[catch {raw_bipolar_instances powerup.raw} bipolars]} {
        error "$default_start; no npn list for an off start: $bipolars"
    }
    if {[catch {held_op_try $name $title $nodesets $vref_ref $sources $control \
            [list [off_lines $bipolars]]} output]} {
        error "$default_start; with every npn off: $output"
    }
    return $output
}

proc held_op_try {name title nodesets vref_ref sources control start} {
    global held_bench
    set output [held_deck $name $title [concat \
        [list ".include \"$held_bench/held_circuit.inc\"" "vddd_source vddd 0 dc {vddd}"] \
        $sources \
        [list ".include $nodesets" \
            ".control" \
            "set num_threads=1" \
            "set filetype=ascii" \
            "set numdgt=10" \
            "* Newton iteration alone: no gmin or source stepping, and the" \
            "* transient fallback, which cannot be switched off, kept to 2 ns" \
            "optran 1 0 0 1n 2n 0" \
            "let vref_ref = $vref_ref"] \
        $start \
        $control \
        [list ".endc"]]]
    refuse_transient_op $output
    return $output
}

# ngspice falls back to a transient operating point when Newton iteration
# fails, and says so only in a note.
proc refuse_transient_op {output} {
    if {[string first "Transient op" $output] >= 0} {
        error "an operating point did not converge by Newton iteration"
    }
    if {![regexp {Doing analysis at TEMP} $output]} {
        error "no analysis ran"
    }
}

# The power-up's voltages set up for another trim code. Each trim level
# shifter and trim line takes the voltages of the line that is in the same
# state at the reset code (line 5 for a 1, line 0 for a 0), and the sense
# resistor's own nodes are left to Newton iteration. A latch whose nodeset
# holds the other state kept Newton iteration from converging (ss_cold), and so
# did level shifters left without nodesets (tt).
proc code_voltages {voltages code} {
    if {![string is integer -strict $code] || $code < 0 || $code > 63} {
        error "code $code is not a 6-bit code"
    }
    set result [dict create]
    dict for {node value} $voltages {
        if {[string match xdut.xsense_resistor.* $node]} {
            continue
        }
        if {[regexp {^(xdut\.xlu_trim|xdut\.trim_b|xdut\.trim|trim)([0-5])(.*)$} $node -> prefix line suffix]} {
            set twin $prefix[expr {($code >> $line) & 1 ? 5 : 0}]$suffix
            if {![dict exists $voltages $twin]} {
                error "no voltage of $twin for $node"
            }
            set value [dict get $voltages $twin]
        }
        dict set result $node $value
    }
    return $result
}

# Successive approximation as the logic makes it: each bit from the top is
# kept while the trial code with it set reads above, a command that is given
# the trial code and returns a boolean.
proc trim_search {above} {
    set code 0
    foreach bit {5 4 3 2 1 0} {
        set trial [expr {$code | (1 << $bit)}]
        if {[{*}$above $trial]} {
            set code $trial
        }
    }
    return $code
}

# Writes the nodesets of a raw file's last point to NAME_nodesets.inc.
proc nodesets_from {name} {
    write_file ${name}_nodesets.inc [nodeset_lines [raw_last_voltages $name.raw]]
    return ${name}_nodesets.inc
}

# Largest difference in volts between two sets of node voltages on the nodes
# given; a node missing from either set is an error.
proc largest_difference {first second nodes} {
    set largest 0.0
    foreach node $nodes {
        foreach set [list $first $second] {
            if {![dict exists $set $node]} {
                error "no voltage of $node"
            }
        }
        set largest [expr {max($largest, abs([dict get $first $node] - [dict get $second $node]))}]
    }
    return $largest
}

# alter lines that put a code on the trim tie-offs
proc code_lines {code} {
    if {![string is integer -strict $code] || $code < 0 || $code > 63} {
        error "code $code is not a 6-bit code"
    }
    set lines {}
    for {set bit 0} {$bit < 6} {incr bit} {
        set level [expr {($code >> $bit) & 1 ? "\$&vddd_v" : 0}]
        lappend lines "alter vtrim$bit dc = $level"
    }
    return $lines
}

# One trial of the search at the corner's temperature, with the replica on:
# whether V(REXT) is above VCMP at the trial code. Each trial is a deck of its
# own, since its nodesets follow the code.
proc held_trial {start vref_ref trial} {
    global held_bench
    set name [format trial%02d $trial]
    write_file ${name}_nodesets.inc [nodeset_lines [code_voltages $start $trial]]
    set output [held_op_deck $name "held-code trim search: code $trial" ${name}_nodesets.inc $vref_ref \
        [list "vdda_source vdda_src 0 dc {vdd}" "vout iout_src 0 dc 1.5"] \
        [concat [code_lines $trial] [list \
            "alter vrep_en dc = \$&vddd_v" \
            "op" \
            "let vref_now = v(xdut.vref)" \
            ".include \"$held_bench/check_conducting.inc\"" \
            "let above_v = v(rext) - v(xdut.vcmp)" \
            "print above_v" \
            "write $name.raw"]]]
    return [expr {[dict get [printed_values $output above_v] above_v] > 0}]
}

# Trim search from the power-up's state. The first trial, the reset code, is
# that state itself and must reproduce the power-up's last point. The replica
# is then switched off in a transient from the operating point at the code
# found, since Newton iteration from the replica's nodesets did not converge
# with it off (tt), and the nodesets of that run's settled end are written to
# held_nodesets.inc. Returns the code; raises an error where an operating
# point fails.
proc held_search {start vref_ref} {
    global held_bench held_nodes
    set code [trim_search [list held_trial $start $vref_ref]]

    # 1 mV is about a tenth of an LSB on REXT
    set difference [largest_difference $start [raw_last_voltages trial32.raw] $held_nodes]
    if {$difference > 1e-3} {
        error "the operating point at the reset code is [format %.3g $difference] V from the power-up's last point"
    }


    write_file replica_nodesets.inc [nodeset_lines [code_voltages $start $code]]
    held_op_deck replica "held-code replica switch-off at code $code" replica_nodesets.inc $vref_ref \
        [list "vdda_source vdda_src 0 dc {vdd}" "vout iout_src 0 dc 1.5"] \
        [concat [code_lines $code] [list \
            "alter vrep_en dc = \$&vddd_v" \
            "* replica off at 1 us; it pulls the shared gate, and IOUT recovers in 2 us" \
            "alter @vrep_en\[pwl\] = \[ 0 \$&vddd_v 1u \$&vddd_v 1.01u 0 \]" \
            "tran 10n 6u 5.9u 5n" \
            "let vref_now = vecmin(v(xdut.vref))" \
            ".include \"$held_bench/check_conducting.inc\"" \
            "let t_last = time\[length(time) - 1\]" \
            "if t_last lt 5.99u" \
            "  echo \"Error: the replica switch-off stopped at \$&t_last s\"" \
            "end" \
            "write held.raw"]]
    nodesets_from held
    return $code
}

# Order in which to solve a temperature sweep: a list of pairs, the index of a
# temperature and the index of the solved one whose nodesets it starts from,
# or -1 for the operating point at the corner's own temperature. The sweep
# starts at the temperature nearest the corner's and works outwards.
proc sweep_order {temps corner_temp} {
    if {[llength $temps] == 0 || ![string is double -strict $corner_temp]} {
        error "no sweep from '$corner_temp' over '$temps'"
    }
    set first 0
    set index 0
    foreach temp $temps {
        if {![string is double -strict $temp]} {
            error "temperature '$temp' is not a number"
        }
        if {abs($temp - $corner_temp) < abs([lindex $temps $first] - $corner_temp)} {
            set first $index
        }
        incr index
    }
    set order [list $first -1]
    for {set index [expr {$first - 1}]} {$index >= 0} {incr index -1} {
        lappend order $index [expr {$index + 1}]
    }
    for {set index [expr {$first + 1}]} {$index < [llength $temps]} {incr index} {
        lappend order $index [expr {$index - 1}]
    }
    return $order
}

# Runs a bench's power-up deck, an include of bench/ with its own sources and
# control section, and returns the values of the names given.
proc held_power_up_deck {include title names} {
    global held_bench
    if {[catch {held_deck powerups $title [list ".include \"$held_bench/$include\""]} output]} {
        fail $output
    }
    return [printed_values $output $names]
}
