#!/usr/bin/env tclsh
# Output current under 50 mV of supply ripple at 1 MHz with the code held, run
# by signoff as a command bench from the project's root

set root [pwd]
source [file join $root bench held_op.tcl]

lassign [signoff_paths] header netlist dir
cd $dir

set names {ripple_max ripple_min ripple_avg ripple_pct}

# ripple from 1 us on the settled state, read over three periods from 3 us
proc ripple_from_operating_point {start vref_ref} {
    global names held_bench
    set code [held_search $start $vref_ref]
    set output [held_op_deck ripple "psrr: code $code under supply ripple" held_nodesets.inc $vref_ref \
        [list "vdda_source vdda_src ripple dc {vdd}" \
            "vripple ripple 0 dc 0 sin(0 0.05 1meg 1u)" \
            "vout iout_src 0 dc 1.5"] \
        [concat [code_lines $code] [list \
            "save i(vout) v(xdut.vref)" \
            "tran 10n 6u 0 5n" \
            "let vref_now = vecmin(v(xdut.vref))" \
            ".include \"$held_bench/check_conducting.inc\"" \
            "let vref_now = vecmax(v(xdut.vref))" \
            ".include \"$held_bench/check_conducting.inc\"" \
            "let ripple_from = 3u" \
            "let ripple_to = 6u" \
            ".include \"$held_bench/measure_ripple.inc\"" \
            "print ripple_max ripple_min ripple_avg ripple_pct"]]]
    return [dict replace [printed_values $output $names] code $code]
}

set start [held_power_up]
if {[catch {ripple_from_operating_point $start [dict get $start xdut.vref]} values]} {
    puts "note: $values; the search and the ripple run power up from zero instead"
    set values [held_power_up_deck psrr_powerups.inc "psrr: power-ups from zero" [concat code $names]]
}

foreach name $names {
    puts "$name = [format %.6g [dict get $values $name]]"
}
puts "code = [expr {int([dict get $values code])}]"
