# Flat capacitance-only extraction of build/layout/CELL.gds into build/extracted_own/CELL.spice

# Magic returns 0 after a script error, so every step runs under catch and a
# failure exits 1 before the netlist is written.

proc fail {message} {
    puts stderr "extract: $message"
    exit 1
}

# arguments after the script's own name
set script [lsearch -exact $argv [info script]]
if {$script < 0 || [llength $argv] < $script + 3} {
    fail "usage: magic -dnull -noconsole -rcfile RC layout/extract.tcl CELL \"PORT ...\""
}
set cell [lindex $argv $script+1]
set ports [lindex $argv $script+2]
set root [pwd]
set gds [file join $root build layout $cell.gds]
set outdir [file join $root build extracted_own]
set target [file join $outdir $cell.spice]

# net of the metal over an npn13G2 emitter window, which Magic extracts as a
# node of its own (gec connects to nothing); node names start at the window's
# lower left corner
proc emitter_net {node} {
    goto $node
    lassign [box values] x y
    box values ${x}um ${y}um [expr {$x + 0.07}]um [expr {$y + 0.9}]um
    select area gec
    set window [select bbox]
    select clear
    if {[llength $window] != 4 || abs([lindex $window 2] - $x - 0.07) > 0.001 \
            || abs([lindex $window 3] - $y - 0.9) > 0.001} {
        fail "no 0.07 x 0.9 um emitter window at $node ($window)"
    }
    select area metal1
    select more area via1
    set names [lsort -unique [getnode]]
    select clear
    if {[llength $names] != 1} {
        fail "emitter $node lies under [llength $names] metal1 nets ($names)"
    }
    return [lindex $names 0]
}

proc extract_cell {cell ports gds outdir target} {
    drc off
    gds readonly true
    gds read $gds
    if {[lsearch -exact [cellname list allcells] $cell] < 0} {
        fail "$gds has no cell $cell"
    }

    # flat copy
    load $cell
    select top cell
    flatten ${cell}_flat
    load ${cell}_flat
    select clear
    units microns

    # capacitance only
    # Keep Magic's default options and turn off only the lumped resistance.
    # Starting from "extract no all" and turning capacitance, coupling and
    # adjust back on gives coupling capacitances hundreds of times too large.
    file mkdir $outdir
    cd $outdir
    extract style ngspice()
    extract no resistance
    extract all
    ext2spice format ngspice
    ext2spice hierarchy off
    ext2spice subcircuit top on
    ext2spice scale off
    ext2spice extresist off
    ext2spice rthresh infinite
    # Capacitors under 0.1 fF are left out: 3943 of the sense resistor's 4840,
    # for 6% of its capacitance, which filled the circuit matrix for little.
    ext2spice cthresh 0.1
    set raw [file join $outdir ${cell}_magic.spice]
    file delete $raw
    ext2spice -o $raw
    if {![file exists $raw]} {
        fail "ext2spice wrote no $raw"
    }

    # join continuation lines
    set handle [open $raw]
    set lines {}
    foreach line [split [read $handle] \n] {
        if {[string match "+*" $line] && [llength $lines] > 0} {
            lset lines end "[lindex $lines end] [string range $line 1 end]"
        } else {
            lappend lines $line
        }
    }
    close $handle

    # elements as {name nodes model params}, capacitors with the value as model
    set elements {}
    foreach line $lines {
        set words [regexp -all -inline {\S+} $line]
        switch -- [string index [lindex $words 0] 0] {
            C {
                lappend elements [list [lindex $words 0] [lrange $words 1 2] [lindex $words 3] {}]
            }
            X {
                set count [lsearch -glob [lrange $words 1 end] *=*]
                if {$count < 2} {
                    fail "no parameters on $line"
                }
                lappend elements [list [lindex $words 0] [lrange $words 1 $count-1] \
                    [lindex $words $count] [lrange $words $count+1 end]]
            }
            default {
                if {[regexp {^[A-Za-z]} $line] && ![regexp {^\.(subckt|ends)} $line]} {
                    fail "unexpected line: $line"
                }
            }
        }
    }

    # npn13G2 emitters onto their nets
    # Magic reports the fixed 0.07 x 0.9 um emitter as le=70n we=0.9u, with the
    # kit's le and we exchanged, so that size is checked and the device is
    # written as the schematic has it. selft=0 is kept because the
    # self-heating model stalls at zero current and in the cold.
    set rename {}
    set bipolars 0
    set extracted {}
    foreach element $elements {
        foreach node [lindex $element 1] {dict set extracted $node 1}
    }
    foreach element $elements {
        lassign $element name nodes model params
        if {![string match -nocase npn* $model]} {continue}
        if {$model ne "npn13g2" || [lsort $params] ne {le=70n we=0.9u} || [llength $nodes] != 4} {
            fail "unexpected bipolar: $element"
        }
        set emitter [lindex $nodes 2]
        if {[dict exists $rename $emitter]} {
            fail "emitter $emitter is shared by two devices"
        }
        dict set rename $emitter [emitter_net $emitter]
        incr bipolars
    }

    # body with the emitter nets merged
    # Magic writes the coupling capacitors in an order, and with a node order,
    # that change from one run to the next. The order of the matrix follows,
    # and with it the simulator's path through a power-up, so that a run on a
    # fresh build could stop where the same deck on another build ran through.
    # Capacitors are written with their nodes sorted, in sorted order, and
    # numbered afresh; devices keep Magic's order, which is stable.
    set devices {}
    set capacitors {}
    set seen {}
    set dummies 0
    foreach element $elements {
        lassign $element name nodes model params
        set nodes [lmap node $nodes {expr {[dict exists $rename $node] ? [dict get $rename $node] : $node}}]
        if {[string index $name 0] eq "C"} {
            if {[lindex $nodes 0] eq [lindex $nodes 1] || $model eq "0"} {continue}
            lappend capacitors [list {*}[lsort $nodes] $model]
            continue
        }
        foreach node $nodes {dict set seen $node 1}
        # A dummy with every terminal on one net carries no current and is
        # left out, as LVS drops it. The npn13G2 model at zero bias is hard on
        # the simulator's time step, and the sense resistor's 150 dummy units
        # cost simulation time for nothing.
        if {[llength [lsort -unique $nodes]] == 1} {
            incr dummies
            continue
        }
        if {$model eq "npn13g2"} {
            set model npn13G2
            set params {Nx=1 selft=0}
        }
        lappend devices [join [list $name {*}$nodes $model {*}$params]]
    }
    set body $devices
    set number 0
    foreach capacitor [lsort -dictionary $capacitors] {
        lappend body "C$number $capacitor"
        incr number
    }

    # checks against the header
    foreach port $ports {
        if {![dict exists $seen $port]} {
            fail "port $port is on no device"
        }
    }
    foreach net [lsort -unique [dict values $rename]] {
        if {![dict exists $extracted $net]} {
            fail "emitter net $net is not a node of the extracted netlist"
        }
    }

    # write
    set partial $target.partial
    set handle [open $partial w]
    puts $handle "* $cell, flat extraction by layout/extract.tcl, capacitance only"
    puts $handle ".subckt $cell [join $ports]"
    puts $handle [join $body \n]
    puts $handle ".ends $cell"
    close $handle
    file rename -force $partial $target
    puts "extract: $cell, $bipolars npn13G2 ($dummies shorted dummies of all kinds left out) with [llength [lsort -unique [dict values $rename]]] emitter nets, [llength $body] elements"
}

if {[catch {extract_cell $cell $ports $gds $outdir $target} message]} {
    fail $message
}
exit 0
