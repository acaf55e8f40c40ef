# Bandgap core of spice/bandgap.sp, drawn from the kit's npn13G2 and Magic's IHP generators

# Magic leaves the resistor implants off, so layout/fix_gds.py makes bandgap.gds from this
set out build/layout/bandgap_magic.gds

drc off
snap internal
gds readonly true
gds read $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_pr/gds/sg13g2_pr.gds
load bandgap -force
select top cell

# drawing helpers

proc snapped {v} {
    return [format %.3f [expr {round($v * 200.0) / 200.0}]]
}

proc rect {layer x1 y1 x2 y2} {
    set xa [snapped [expr {min($x1, $x2)}]]
    set xb [snapped [expr {max($x1, $x2)}]]
    set ya [snapped [expr {min($y1, $y2)}]]
    set yb [snapped [expr {max($y1, $y2)}]]
    box ${xa}um ${ya}um ${xb}um ${yb}um
    paint $layer
}

proc cut {layer x y {half 0.1}} {
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# via stack from metal a up to metal b (1 to 5), with 0.4 um landing pads
proc stack {x y a b} {
    for {set m $a} {$m <= $b} {incr m} {
        cut metal$m $x $y 0.2
    }
    for {set m $a} {$m < $b} {incr m} {
        cut via$m $x $y
    }
}

proc hwire {layer y x1 x2 {width 0.4}} {
    set h [expr {$width / 2.0}]
    rect $layer [expr {min($x1, $x2) - $h}] [expr {$y - $h}] [expr {max($x1, $x2) + $h}] [expr {$y + $h}]
}

proc vwire {layer x y1 y2 {width 0.4}} {
    set h [expr {$width / 2.0}]
    rect $layer [expr {$x - $h}] [expr {min($y1, $y2) - $h}] [expr {$x + $h}] [expr {max($y1, $y2) + $h}]
}

proc place {name type x y args} {
    box ${x}um ${y}um ${x}um ${y}um
    magic::gencell sg13g2::$type $name {*}$args
    select cell $name
    set bb [select bbox]
    select clear
    return [list [expr {([lindex $bb 0] + [lindex $bb 2]) / 2.0}] \
                 [expr {([lindex $bb 1] + [lindex $bb 3]) / 2.0}]]
}

proc label_net {name layer x y {port 0}} {
    box [snapped $x]um [snapped $y]um [snapped $x]um [snapped $y]um
    label $name c $layer
    if {$port} {
        port make
    }
}

proc substrate_tie {x1 y1 x2 y2} {
    rect psubdiff $x1 $y1 $x2 $y2
    rect metal1 $x1 $y1 $x2 $y2
    if {$x2 - $x1 > $y2 - $y1} {
        set c [expr {($y1 + $y2) / 2.0}]
        rect psubdiffcont [expr {$x1 + 0.15}] [expr {$c - 0.15}] [expr {$x2 - 0.15}] [expr {$c + 0.15}]
    } else {
        set c [expr {($x1 + $x2) / 2.0}]
        rect psubdiffcont [expr {$c - 0.15}] [expr {$y1 + 0.15}] [expr {$c + 0.15}] [expr {$y2 - 0.15}]
    }
}

# npn array
# 12 x 12 active units in a ring of dummies: q1 on a 4 x 4 sub-grid, q2 elsewhere,
# the four q3 copies in the side columns of the two middle rows

# The npn13G2 cells abut. Tie strips in two 2 um column gaps and a ring
# around the array keep every unit within 20 um of a substrate tie (LU.b).
set pitch_x 6.7
set pitch_y 7.11
set columns 14
set rows 14
set tie_gap 2.0

proc column_x {c} {
    global pitch_x tie_gap
    return [expr {3.35 + $pitch_x * $c + $tie_gap * ($c >= 5) + $tie_gap * ($c >= 10)}]
}

proc row_y {r} {
    global pitch_y
    return [expr {3.33 + $pitch_y * $r}]
}

set array_right [expr {[column_x 13] + 3.35}]
set array_top [expr {[row_y 13] + 3.78}]

proc unit_kind {c r} {
    if {($c == 0 || $c == 13) && ($r == 6 || $r == 7)} {return q3}
    if {$c == 0 || $c == 13 || $r == 0 || $r == 13} {return dummy}
    if {[lsearch {2 5 8 11} $c] >= 0 && [lsearch {2 5 8 11} $r] >= 0} {return q1}
    return q2
}

for {set r 0} {$r < $rows} {incr r} {
    for {set c 0} {$c < $columns} {incr c} {
        box [snapped [column_x $c]]um [snapped [row_y $r]]um [snapped [column_x $c]]um [snapped [row_y $r]]um
        getcell npn13G2 child 0 0
    }
}

# Row buses at these offsets from the row centre. The base runs on metal5 to
# keep its capacitance low, and e2 takes the emitter track farther from the
# base pads because it has 128 units to e's 20.
set bus_offset [dict create base -2.4 e -0.4 e2 0.4 k2 1.8 k1 2.6 k3 2.6]
set bus_width [dict create base 0.3 e 0.4 e2 0.4 k2 0.4 k1 0.4 k3 0.4]
set bus_layer [dict create base metal5 e metal3 e2 metal3 k2 metal3 k1 metal3 k3 metal3]

# straps on metal4 over the right column, clear of the q3 base stacks there
set strap_x [dict create k3 91.75 k1 92.65 k2 93.55 e 95.35 e2 96.25 base 97.15]
set bus_end 97.45
set rows_of [dict create base {} e2 {} e {} k2 {} k1 {} k3 {}]

for {set r 1} {$r <= 12} {incr r} {
    set y [row_y $r]
    set nets {base e2 k2}
    if {[lsearch {2 5 8 11} $r] >= 0} {lappend nets e k1}
    if {$r == 6 || $r == 7} {lappend nets e k3}
    foreach net $nets {
        set first 1
        if {$net eq "e" || $net eq "k1"} {set first 2}
        if {$r == 6 || $r == 7} {
            if {$net eq "base" || $net eq "e" || $net eq "k3"} {set first 0}
        }
        set x1 [expr {[column_x $first] - 0.5}]
        hwire [dict get $bus_layer $net] [expr {$y + [dict get $bus_offset $net]}] $x1 $bus_end [dict get $bus_width $net]
        dict lappend rows_of $net $r
    }
}

# unit wiring
proc wire_unit {c r collector emitter} {
    global bus_offset
    set x [column_x $c]
    set y [row_y $r]
    set yb [expr {$y + [dict get $bus_offset base]}]
    set yc [expr {$y + [dict get $bus_offset $collector]}]
    cut via1 $x [expr {$y - 1.14}]
    rect metal2 [expr {$x - 0.2}] [expr {$yb - 0.2}] [expr {$x + 0.2}] [expr {$y - 1.02}]
    stack $x $yb 2 5
    cut via1 $x [expr {$y + 1.13}]
    rect metal2 [expr {$x - 0.2}] [expr {$y + 1.01}] [expr {$x + 0.2}] [expr {$yc + 0.2}]
    cut via2 $x $yc
    cut via2 $x [expr {$y + [dict get $bus_offset $emitter]}]
}

# Dummies have base and collector shorted to the emitter in metal1 and the
# emitter on vss, so all four terminals share the substrate net and LVS drops
# them as shorted dummies.
proc wire_dummy {c r} {
    set x [column_x $c]
    set y [row_y $r]
    rect metal1 [expr {$x - 0.15}] [expr {$y - 1.26}] [expr {$x + 0.15}] [expr {$y + 1.25}]
    if {$c == 0 || $c == 13} {
        rect metal2 [expr {$x - 2.7}] [expr {$y - 0.2}] [expr {$x - 0.5}] [expr {$y + 0.2}]
    }
}

for {set r 0} {$r < $rows} {incr r} {
    for {set c 0} {$c < $columns} {incr c} {
        switch [unit_kind $c $r] {
            q1 {wire_unit $c $r k1 e}
            q2 {wire_unit $c $r k2 e2}
            q3 {wire_unit $c $r k3 e}
            dummy {wire_dummy $c $r}
        }
    }
}

# dummy vss on metal2: a line down each side column and along the two dummy rows
foreach c {0 13} {
    vwire metal2 [expr {[column_x $c] - 2.5}] -1.0 [row_y 13]
    stack [expr {[column_x $c] - 2.5}] -1.0 1 2
}
foreach r {0 13} {
    hwire metal2 [row_y $r] [expr {[column_x 0] - 2.5}] [expr {[column_x 13] - 2.5}]
}

# substrate ties around the array and in the two gaps
set tie_left -1.3
set tie_right [expr {$array_right + 0.7}]
set tie_bottom -1.3
set tie_top [expr {$array_top + 0.7}]
substrate_tie $tie_left $tie_bottom [expr {$tie_right + 0.6}] [expr {$tie_bottom + 0.6}]
substrate_tie $tie_left $tie_top [expr {$tie_right + 0.6}] [expr {$tie_top + 0.6}]
substrate_tie $tie_left $tie_bottom [expr {$tie_left + 0.6}] [expr {$tie_top + 0.6}]
substrate_tie $tie_right $tie_bottom [expr {$tie_right + 0.6}] [expr {$tie_top + 0.6}]
foreach c {5 10} {
    set xg [expr {[column_x $c] - 3.35 - $tie_gap / 2.0}]
    substrate_tie [expr {$xg - 0.3}] $tie_bottom [expr {$xg + 0.3}] [expr {$tie_top + 0.6}]
}

# strap vias, one on each row bus
dict for {net xs} $strap_x {
    set ys {}
    foreach r [dict get $rows_of $net] {
        set y [expr {[row_y $r] + [dict get $bus_offset $net]}]
        cut [expr {$net eq "base" ? "via4" : "via3"}] $xs $y
        lappend ys $y
    }
    dict set strap_span $net [list [tcl::mathfunc::min {*}$ys] [tcl::mathfunc::max {*}$ys]]
}

# resistor fingers
# A finger's ends are metal2 pads 0.37 um tall, just beyond the poly body.

proc finger_x {centre count pitch i} {
    return [expr {[lindex $centre 0] + ($i - ($count - 1) / 2.0) * $pitch}]
}

proc pad_y {centre length side} {
    set y [lindex $centre 1]
    if {$side eq "top"} {
        return [expr {$y + $length / 2.0 + 0.24}]
    }
    return [expr {$y - $length / 2.0 - 0.24}]
}

# Series links between fingers: metal2 at the pads for neighbours, and for a
# link that passes other fingers a metal3 track beyond the pads, one track
# for each chain so that chains can interleave.
proc link {x1 x2 y side adjacent track} {
    if {$adjacent} {
        hwire metal2 $y $x1 $x2 0.37
        return
    }
    set offset [expr {0.9 + 1.0 * $track}]
    set yt [expr {$side eq "top" ? $y + $offset : $y - $offset}]
    foreach x [list $x1 $x2] {
        vwire metal2 $x $y $yt 0.3
        cut via2 $x $yt
    }
    hwire metal3 $yt $x1 $x2
}

# fingers: list of {x top_y bottom_y}, taken in order, the first entered at start_side
proc chain {fingers start_side track {pitch 0}} {
    set side [expr {$start_side eq "top" ? "bottom" : "top"}]
    for {set i 0} {$i < [llength $fingers] - 1} {incr i} {
        set a [lindex $fingers $i]
        set b [lindex $fingers [expr {$i + 1}]]
        set y [expr {$side eq "top" ? [lindex $a 1] : [lindex $a 2]}]
        set adjacent [expr {$pitch == 0 || abs([lindex $b 0] - [lindex $a 0]) <= $pitch + 0.01}]
        link [lindex $a 0] [lindex $b 0] $y $side $adjacent $track
        set side [expr {$side eq "top" ? "bottom" : "top"}]
    }
}

# every finger of a gencell placed with its lower left at (x0, y0)
proc fingers {name type x0 y0 w l count pitch} {
    set head [expr {$w < 1.0 ? 0.25 : 0.5}]
    set centre [place $name $type [expr {$x0 - $head}] $y0 w $w l $l nx $count guard 0 bar 0]
    set list {}
    for {set i 0} {$i < $count} {incr i} {
        lappend list [list [finger_x $centre $count $pitch $i] \
            [pad_y $centre $l top] [pad_y $centre $l bottom]]
    }
    return $list
}

proc top_of {finger} {return [list [lindex $finger 0] [lindex $finger 1]]}
proc bottom_of {finger} {return [list [lindex $finger 0] [lindex $finger 2]]}

# output divider: ra, then rb and rc0..rc7 as 46 fingers of 0.5 um rppd
set divider_y 46.0
set ra_x 146.85
set rb_x [expr {$ra_x + 1.4}]
set rb [fingers divider_rb rppd $rb_x $divider_y 0.5 41.72 6 0.98]
set rc_x [expr {[lindex $rb end 0] + 1.4}]
set rc [fingers divider_rc rppd $rc_x $divider_y 0.5 41.98 40 0.98]
set ra [fingers divider_ra rppd $ra_x $divider_y 0.5 9.37 1 0.98]
chain [concat $ra $rb $rc] top 0

# rhigh collector loads, five fingers each, interleaved as A B B A A B B A A B
set load_pitch 1.48
set loads [fingers loads rhigh 110.5 50.0 1 42.91 10 $load_pitch]
set rl1 [lmap i {0 3 4 7 8} {lindex $loads $i}]
set rl2 [lmap i {1 2 5 6 9} {lindex $loads $i}]
chain $rl1 top 0 $load_pitch
chain $rl2 top 0 $load_pitch

# cascode bias resistor, 20 fingers
set rcas [fingers cascode_bias rhigh [expr {[lindex $loads end 0] + 1.8}] 48.0 0.5 44.91 20 0.98]
chain $rcas top 0

# R1 and R2 interdigitated, one finger per cell at a 2 um pitch: R2 R2 R1 R2 R2 R2 R1 ...
set r_y 4.0
set r1_fingers {}
set r2_fingers {}
for {set i 0} {$i < 13} {incr i} {
    set x [expr {104.0 + 2.0 * $i}]
    if {$i % 4 == 2} {
        lappend r1_fingers [lindex [fingers ptat_r1_$i rppd $x $r_y 1 17.15 1 0] 0]
    } else {
        lappend r2_fingers [lindex [fingers ptat_r2_$i rppd $x $r_y 1 16.95 1 0] 0]
    }
}
chain $r1_fingers top 0 2.0
chain $r2_fingers top 1 2.0

# cascode NMOS column, each centred on the exit track of its collector strap
proc nmos {name w x y} {
    return [place $name sg13_hv_nmos $x $y w $w l 1 nf 1 guard 1]
}
set mc1 [nmos cascode_1 8 102.5 [expr {92.5 - 4.59}]]
set mc2 [nmos cascode_2 8 102.5 [expr {81.0 - 4.59}]]
set mc3 [nmos cascode_3 2 102.5 [expr {71.0 - 1.59}]]
set mcd [nmos cascode_diode 1 102.5 [expr {64.0 - 1.09}]]

proc drain_x {m} {return [expr {[lindex $m 0] - 0.69}]}
proc source_x {m} {return [expr {[lindex $m 0] + 0.69}]}
proc gate_y {m w} {return [expr {[lindex $m 1] + $w / 2.0 + 0.22}]}

# vcas: metal4 line left of the column, fed from the top of rcas
set vcas_x 102.2
foreach {m w} [list $mc1 8 $mc2 8 $mc3 2 $mcd 1] {
    set y [gate_y $m $w]
    cut via2 [lindex $m 0] $y
    hwire metal3 $y $vcas_x [lindex $m 0]
    cut via3 $vcas_x $y
}
set y [lindex $mcd 1]
cut via2 [drain_x $mcd] $y
hwire metal3 $y $vcas_x [drain_x $mcd]
cut via3 $vcas_x $y
vwire metal4 $vcas_x [lindex $mcd 1] [gate_y $mc1 8]
set vcas_track 96.0
set rcas_end [lindex $rcas end]
vwire metal2 [lindex $rcas_end 0] [lindex $rcas_end 1] $vcas_track 0.3
cut via2 [lindex $rcas_end 0] $vcas_track
hwire metal3 $vcas_track $vcas_x [lindex $rcas_end 0]
cut via3 $vcas_x $vcas_track
label_net vcas metal4 $vcas_x 68.0

# vdda across the tops of the loads and rcas
set vdda_track 95.3
foreach f [list [lindex $rl1 0] [lindex $rl2 0] [lindex $rcas 0]] {
    vwire metal2 [lindex $f 0] [lindex $f 1] $vdda_track 0.3
    cut via2 [lindex $f 0] $vdda_track
}
hwire metal3 $vdda_track [lindex $rl1 0 0] [lindex $rcas 0 0]
label_net vdda metal3 [lindex $rcas 0 0] $vdda_track 1

# collector outputs: cascode drain, metal3 across, metal4 down to the load end
proc drain_to_load {m y load name} {
    set xd [drain_x $m]
    set end [lindex $load end]
    set xl [lindex $end 0]
    cut via2 $xd $y
    hwire metal3 $y $xd $xl
    cut via3 $xl $y
    vwire metal4 $xl [lindex $end 2] $y
    stack $xl [lindex $end 2] 2 4
    label_net $name metal3 [expr {$xd + 2.0}] $y 1
}
drain_to_load $mc1 93.2 $rl1 c1
drain_to_load $mc2 84.0 $rl2 c2

# ptat output of the copy cascode
set ptat_y 70.4
stack [drain_x $mc3] $ptat_y 2 4
label_net ptat metal4 [drain_x $mc3] $ptat_y 1

# collector straps to the cascode sources on metal3 exit tracks between rows
proc exit_track {r} {return [expr {[row_y $r] + 3.7}]}
proc strap_exit {net y x2} {
    global strap_x
    set xs [dict get $strap_x $net]
    cut via3 $xs $y
    hwire metal3 $y $xs $x2
}
foreach {net m r} [list k1 $mc1 12 k2 $mc2 10 k3 $mc3 9] {
    set y [exit_track $r]
    strap_exit $net $y [source_x $m]
    cut via2 [source_x $m] $y
    dict set strap_exit_y $net $y
    label_net $net metal3 [dict get $strap_x $net] $y
}

# base from its strap to the rb and rc0 link
set base_y [exit_track 5]
set base_link_x [expr {([lindex $rb end 0] + [lindex $rc 0 0]) / 2.0}]
strap_exit base $base_y $base_link_x
vwire metal4 $base_link_x $base_y [lindex $rc 0 2]
cut via3 $base_link_x $base_y
stack $base_link_x [lindex $rc 0 2] 2 4
dict set strap_exit_y base $base_y
label_net base metal3 100.0 $base_y 1

# vcmp on the ra and rb link
label_net vcmp metal2 [expr {([lindex $ra 0 0] + [lindex $rb 0 0]) / 2.0}] [lindex $ra 0 2] 1

# e and e2 to the PTAT resistors
set e_y [exit_track 1]
set e_r2 [lindex $r2_fingers 0]
set e_r1 [lindex $r1_fingers end]
strap_exit e $e_y [lindex $e_r1 0]
foreach {x y} [list [lindex $e_r2 0] [lindex $e_r2 1] [lindex $e_r1 0] [lindex $e_r1 2]] {
    cut via3 $x $e_y
    vwire metal4 $x $y $e_y
    stack $x $y 2 4
}
dict set strap_exit_y e $e_y
label_net e metal3 100.0 $e_y

set e2_y 5.5
set e2_r1 [lindex $r1_fingers 0]
strap_exit e2 $e2_y [lindex $e2_r1 0]
cut via3 [lindex $e2_r1 0] $e2_y
vwire metal4 [lindex $e2_r1 0] $e2_y [lindex $e2_r1 1]
stack [lindex $e2_r1 0] [lindex $e2_r1 1] 2 4
dict set strap_exit_y e2 $e2_y
label_net e2 metal3 100.0 $e2_y

# straps cover their row buses and their exit
dict for {net xs} $strap_x {
    set span [dict get $strap_span $net]
    set y [dict get $strap_exit_y $net]
    vwire metal4 $xs [expr {min($y, [lindex $span 0])}] [expr {max($y, [lindex $span 1])}]
}

# vref decoupling: cap_cmim 30 x 30, top plate on vref
set cref [place vref_cap cap_cmim 150.0 4.0 w 30 l 30]
set cx [lindex $cref 0]
set cy [lindex $cref 1]
set tab_y [expr {$cy + 17.2}]
rect metal6 [expr {$cx - 1.0}] [expr {$cy + 14.3}] [expr {$cx + 1.0}] [expr {$tab_y + 1.0}]
rect metal5 [expr {$cx - 0.5}] [expr {$tab_y - 0.5}] [expr {$cx + 0.5}] [expr {$tab_y + 0.5}]
cut via5 $cx $tab_y 0.31
cut via4 $cx $tab_y
cut metal4 $cx $tab_y 0.2

# vref from the diode source across to ra and the capacitor
set vref_y 64.0
set xs [source_x $mcd]
cut via2 $xs $vref_y
hwire metal3 $vref_y $xs $cx
set ra_top [lindex $ra 0]
cut via3 [lindex $ra_top 0] $vref_y
vwire metal4 [lindex $ra_top 0] [lindex $ra_top 1] $vref_y
stack [lindex $ra_top 0] [lindex $ra_top 1] 2 4
cut via3 $cx $vref_y
vwire metal4 $cx $tab_y $vref_y
label_net vref metal3 [expr {$xs + 3.0}] $vref_y 1

# vss line below the array, tied to the ring and to every vss end
set vss_y -1.0
set vss_right [expr {[lindex $rc end 0] + 1.0}]
hwire metal3 $vss_y [expr {$tie_left + 0.3}] $vss_right
foreach x {10.0 50.0 90.0} {
    stack $x $vss_y 1 3
}
set bottom_x $cx
set bottom_y [expr {$cy - 18.0}]
rect metal5 [expr {$cx - 1.0}] [expr {$cy - 15.4}] [expr {$cx + 1.0}] [expr {$bottom_y - 0.3}]
cut via4 $cx $bottom_y
cut metal4 $cx $bottom_y 0.2
vwire metal4 $cx $vss_y $bottom_y
cut via3 $cx $vss_y
foreach f [list [top_of [lindex $r2_fingers end]] [bottom_of [lindex $rc end]]] {
    set x [lindex $f 0]
    stack $x [lindex $f 1] 2 4
    vwire metal4 $x $vss_y [lindex $f 1]
    cut via3 $x $vss_y
}
label_net vss metal3 0.0 $vss_y 1

# write
select top cell
set bb [select bbox]
puts "bandgap [format %.2f [expr {[lindex $bb 2] - [lindex $bb 0]}]] x [format %.2f [expr {[lindex $bb 3] - [lindex $bb 1]}]] um"
file mkdir [file dirname $out]
gds write $out
quit -noprompt
