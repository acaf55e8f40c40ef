# Sense resistor layout, run by Magic from the project root (layout/sense_resistor.mk)

if {[tech name] ne "ihp-sg13g2"} {
    puts stderr "sense_resistor.tcl: the ihp-sg13g2 technology is not loaded"
    exit 1
}
source spice/sense_resistor_sizes.tcl
set output build/layout/sense_resistor_magic.gds

proc um {value} { return [expr {[string map {u ""} $value] + 0.0}] }
proc size_of {spec key {default ""}} {
    foreach item $spec {
        lassign [split $item =] name value
        if {$name eq $key} { return [um $value] }
    }
    if {$default ne ""} { return $default }
    error "no $key in $spec"
}
proc snap {value} { return [expr {round($value / 0.005) * 0.005}] }

proc rect {layer x1 y1 x2 y2} {
    set xl [snap [expr {min($x1, $x2)}]]
    set xh [snap [expr {max($x1, $x2)}]]
    set yl [snap [expr {min($y1, $y2)}]]
    set yh [snap [expr {max($y1, $y2)}]]
    box values ${xl}um ${yl}um ${xh}um ${yh}um
    paint $layer
}

# via stack from metal `from` up to metal `to`, centered on x y
proc stack {x y from to {wide 0.36} {tall 0.6}} {
    set hw [expr {$wide / 2.0}]
    set ht [expr {$tall / 2.0}]
    for {set level $from} {$level < $to} {incr level} {
        rect via$level [expr {$x - $hw}] [expr {$y - $ht}] [expr {$x + $hw}] [expr {$y + $ht}]
    }
}

proc place {cell name x y {orient 0}} {
    box values 0 0 0 0
    getcell $cell $orient child 0 0 parent [snap $x]um [snap $y]um
    identify $name
}

proc label_at {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    box values [snap $x1]um [snap $y1]um [snap $x2]um [snap $y2]um
    label $name c $layer
    port make
}

# terminal position of a generated device, in the edit cell
proc pin {inst label} {
    box values -9999um -9999um -9999um -9999um
    findlabel $inst/$label
    lassign [box values] x y
    if {$x == -9999} { error "no label $label in $inst" }
    return [list $x $y]
}

units microns
drc off
crashbackups stop

# devices
set rppd_wu [um $rppd_w]
set rsil_wu [um $rsil_w]
set unit_rppd [magic::gencell_makecell sg13g2::rppd w $rppd_wu l [um $rppd_l] \
    nx 1 m 1 guard 0 bar 0 vias 0]
set unit_rsil [magic::gencell_makecell sg13g2::rsil w $rsil_wu l [um $rsil_l] \
    nx 1 m 1 guard 0 bar 0 vias 0]

# measure the generated units: body width and head positions
load sense_probe
select top cell
place $unit_rppd probe_p 0 0
place $unit_rsil probe_s 10 0
select cell probe_p
lassign [box values] x1 y1 x2 y2
set wa [expr {$x2 - $x1}]
set hp [lindex [pin probe_p R1] 1]
set hs [lindex [pin probe_s R1] 1]
if {[lindex [pin probe_p R2] 1] > 0 || [lindex [pin probe_s R2] 1] > 0} {
    error "resistor heads are not where expected"
}

# LSB cell: a, b and s side by side, a from the top down, b up, s down
set gap 0.7
set ha [expr {$wa / 2.0 - 0.05}]
set pitch_x [snap [expr {2 * $wa + $rsil_wu + 3 * $gap}]]
set xa [snap [expr {-$pitch_x / 2.0 + $gap / 2.0 + $wa / 2.0}]]
set xb [snap [expr {$xa + $wa + $gap}]]
set xs [snap [expr {$xb + $wa / 2.0 + $gap + $rsil_wu / 2.0}]]
set hsil [expr {$rsil_wu / 2.0 - 0.05}]

proc unit_devices {} {
    global unit_rppd unit_rsil xa xb xs
    place $unit_rppd a $xa 0
    place $unit_rppd b $xb 0
    place $unit_rsil s $xs 0
}

load sense_unit
select top cell
unit_devices
rect m1 [expr {$xa - $ha}] [expr {-$hp - 0.145}] [expr {$xb + $ha}] [expr {-$hp + 0.145}]
rect m1 [expr {$xb - $ha}] [expr {$hp - 0.145}] $xs [expr {$hp + 0.145}]
rect m1 [expr {$xs - 0.25}] [expr {$hp - 0.145}] [expr {$xs + 0.25}] [expr {$hs + 0.105}]

# dummy: the same devices, every head tied to one plate
load sense_dummy
select top cell
unit_devices
rect m1 [expr {$xa - $ha}] [expr {-$hs - 0.105}] [expr {$xs + $hsil}] [expr {$hs + 0.105}]

# array plan: sections in an order that spreads their taps over the channels
set cell_count [dict create 0 1 1 2 2 4 3 8 4 16 5 32 6 $fixed_cells]
set order {1 4 0 2 5 6 3}
set total 0
dict for {section count} $cell_count { incr total $count }
set columns [expr {int(sqrt($total)) | 1}]
set rows [expr {($total + $columns - 1) / $columns}]

proc section_nets {section} {
    if {$section == 6} { return {s6 bottom} }
    set upper [expr {$section == 0 ? "top" : "s$section"}]
    return [list $upper c$section]
}

# snake: odd rows run right to left, every other cell is upside down
proc cell_place {p} {
    global columns
    set r [expr {$p / $columns}]
    set j [expr {$p % $columns}]
    set c [expr {$r % 2 ? $columns - 1 - $j : $j}]
    return [list $r $c [expr {$r % 2 ? -1 : 1}] [expr {$j % 2 ? -1 : 1}]]
}

set p 0
set taps {}
array set segment {}
foreach section $order {
    set count [dict get $cell_count $section]
    lassign [section_nets $section] first last
    for {set i 0} {$i < $count} {incr i} { set segment($p) $section; incr p }
    lappend taps [list [expr {$p - $count}] A $first] [list [expr {$p - 1}] B $last]
}

# tracks: every tap runs right in the channel on its own side of the row
array set channel_taps {}
foreach tap $taps {
    lassign $tap p side net
    lassign [cell_place $p] r c fx fy
    set up [expr {$side eq "A" ? $fy > 0 : $fy < 0}]
    lappend channel_taps([expr {$up ? $r : $r + 1}]) [concat $tap $c $up]
}
set tracks 1
foreach ch [array names channel_taps] {
    set tracks [expr {max($tracks, [llength $channel_taps($ch)])}]
}
set pitch_y [snap [expr {2 * ($hs + 0.105) + 1.05 + 0.75 * $tracks}]]

proc orient {fx fy} {
    return [dict get {1,1 0 -1,1 h 1,-1 v -1,-1 180} $fx,$fy]
}
proc cell_origin {r c} {
    global pitch_x pitch_y
    return [list [expr {$c * $pitch_x}] [expr {-$r * $pitch_y}]]
}
# rectangle given in a cell's own frame
proc cell_rect {layer r c fx fy x1 y1 x2 y2} {
    lassign [cell_origin $r $c] x0 y0
    rect $layer [expr {$x0 + $fx * $x1}] [expr {$y0 + $fy * $y1}] \
        [expr {$x0 + $fx * $x2}] [expr {$y0 + $fy * $y2}]
}

load sense_resistor
select top cell

# LSB array and spare positions
set spares {}
for {set p 0} {$p < $rows * $columns} {incr p} {
    lassign [cell_place $p] r c fx fy
    lassign [cell_origin $r $c] x0 y0
    if {[info exists segment($p)]} {
        place sense_unit u$p $x0 $y0 [orient $fx $fy]
    } else {
        place sense_dummy d$p $x0 $y0 [orient $fx $fy]
        lappend spares [list $x0 $y0 $r]
    }
}

# dummy ring, each plate tied to the substrate ring
set left [expr {-1.5 * $pitch_x - 1.0}]
set right [expr {($columns + 0.5) * $pitch_x + 1.0}]
set upper [expr {1.5 * $pitch_y + 0.6}]
set lower [expr {-($rows + 0.5) * $pitch_y - 0.6}]
for {set r -1} {$r <= $rows} {incr r} {
    for {set c -1} {$c <= $columns} {incr c} {
        if {$r >= 0 && $r < $rows && $c >= 0 && $c < $columns} { continue }
        lassign [cell_origin $r $c] x0 y0
        place sense_dummy ring_${r}_$c $x0 $y0
        if {$c < 0} {
            rect m1 $left [expr {$y0 - 0.2}] $x0 [expr {$y0 + 0.2}]
        } elseif {$c == $columns} {
            rect m1 $x0 [expr {$y0 - 0.2}] $right [expr {$y0 + 0.2}]
        } elseif {$r < 0} {
            rect m1 [expr {$x0 - 0.2}] $y0 [expr {$x0 + 0.2}] $upper
        } else {
            rect m1 [expr {$x0 - 0.2}] $lower [expr {$x0 + 0.2}] $y0
        }
    }
}
proc substrate_ring {x1 y1 x2 y2} {
    foreach {a b c d} [list $x1 $y1 $x2 [expr {$y1 + 0.6}] $x1 [expr {$y2 - 0.6}] $x2 $y2 \
                           $x1 $y1 [expr {$x1 + 0.6}] $y2 [expr {$x2 - 0.6}] $y1 $x2 $y2] {
        rect psd $a $b $c $d
        rect psc [expr {$a + 0.15}] [expr {$b + 0.15}] [expr {$c - 0.15}] [expr {$d - 0.15}]
        rect m1 [expr {$a + 0.1}] [expr {$b + 0.1}] [expr {$c - 0.1}] [expr {$d - 0.1}]
    }
}
foreach spare $spares {
    lassign $spare x0 y0 r
    rect m1 $x0 [expr {$y0 - 0.2}] [expr {$r % 2 ? $left : $right}] [expr {$y0 + 0.2}]
}
substrate_ring [expr {$left - 0.3}] [expr {$lower - 0.3}] [expr {$right + 0.3}] [expr {$upper + 0.3}]

# jogs between neighbours in a segment, and the turn at the end of each row
for {set p 0} {$p < $total - 1} {incr p} {
    if {![info exists segment([expr {$p + 1}])] || $segment($p) != $segment([expr {$p + 1}])} {
        continue
    }
    lassign [cell_place $p] r c fx fy
    if {$p % $columns < $columns - 1} {
        set xn [expr {$xa + $pitch_x}]
        cell_rect m1 $r $c $fx $fy [expr {$xs - 0.25}] [expr {-$hs - 0.105}] \
            [expr {$xn + $ha}] [expr {-$hs + 0.105}]
        cell_rect m1 $r $c $fx $fy [expr {$xn - $ha}] [expr {-$hs - 0.105}] \
            [expr {$xn + $ha}] [expr {-$hp + 0.145}]
    } else {
        cell_rect m1 $r $c $fx 1 [expr {min($xs - 0.25, -$xa - $ha)}] [expr {-$pitch_y + $hp - 0.145}] \
            [expr {max($xs + 0.25, -$xa + $ha)}] [expr {-$hs + 0.105}]
    }
}

# taps into the channels, each on its own M2 track to the bus
set bus_nets {top c0 s1 c1 s2 c2 s3 c3 s4 c4 s5 c5 s6}
set bus_x0 [expr {$right + 2.0}]
foreach net $bus_nets {
    set bus_x($net) [expr {$bus_x0 + 0.9 * [lsearch $bus_nets $net]}]
}
set bus_x(bottom) $right
foreach ch [array names channel_taps] {
    set t 0
    # taps from the row above take the upper tracks, so no two risers cross
    set ordered [lsort -integer -decreasing -index 3 $channel_taps($ch)]
    foreach tap [lsort -integer -index 4 $ordered] {
        lassign $tap p side net
        lassign [cell_place $p] r c fx fy
        lassign [cell_origin $r $c] x0 y0
        if {$side eq "A"} {
            set x [expr {$x0 + $fx * $xa}]
            set y [expr {$y0 + $fy * $hp}]
        } else {
            set x [expr {$x0 + $fx * $xs}]
            set y [expr {$y0 + $fy * -$hs}]
        }
        set y_track [expr {-($ch - 1) * $pitch_y - $hs - 0.105 - 0.6 - 0.75 * $t}]
        rect m1 [expr {$x - 0.18}] $y [expr {$x + 0.18}] $y_track
        stack $x $y_track 1 2 0.36 0.45
        rect m2 [expr {$x - 0.18}] [expr {$y_track - 0.15}] [expr {$bus_x($net) + 0.2}] [expr {$y_track + 0.15}]
        if {$net eq "bottom"} {
            stack $bus_x($net) $y_track 1 2 0.36 0.45
        } else {
            stack $bus_x($net) $y_track 2 3 0.36 0.45
        }
        lappend bus_ends($net) $y_track
        incr t
    }
}

# section devices
proc mos_cell {type spec guard} {
    set ng [expr {int([size_of $spec ng 1])}]
    return [magic::gencell_makecell sg13g2::$type w [expr {[size_of $spec w] / $ng}] \
        l [size_of $spec l] nf $ng m 1 guard $guard conn_gates 1 topc 1 botc 1 \
        viasrc 0 viadrn 0 viagate 100]
}
set gate_n [mos_cell sg13_hv_nmos $nmos_size 1]
set gate_p [mos_cell sg13_hv_pmos $pmos_size 1]
set cap_n [mos_cell sg13_hv_nmos $filter_c_n 1]
set cap_p [mos_cell sg13_hv_nmos $filter_c 1]
set discharge_n [mos_cell sg13_hv_nmos $diode 1]
set diode_p [mos_cell sg13_hv_pmos $diode 1]
set bypass_n [mos_cell sg13_hv_pmos $bypass_switch 1]
set bypass_cap [mos_cell sg13_hv_nmos $bypass_c 1]
set filter [magic::gencell_makecell sg13g2::rhigh w [size_of $filter_r w] \
    l [size_of $filter_r l] nx 1 m 1 guard 0 bar 0 vias 0]
set filter_p [magic::gencell_makecell sg13g2::rhigh w [size_of $filter_r_p w] \
    l [size_of $filter_r_p l] nx 1 m 1 guard 0 bar 0 vias 0]
for {set k 0} {$k < 6} {incr k} {
    set comp($k) [magic::gencell_makecell sg13g2::rsil w $rsil_wu \
        l [lindex $comp_l $k] nx 1 m 1 guard 0 bar 0 vias 0]
}

# bounding box of a cell about its origin
proc extent {cell {orient 0}} {
    load sense_probe
    select top cell
    place $cell probe 0 0 $orient
    select cell probe
    set bounds [box values]
    delete
    load sense_resistor
    select top cell
    return $bounds
}

set row_cells [list $gate_n $gate_p $cap_n $cap_p $bypass_cap $bypass_n $discharge_n $diode_p \
                   $comp(0) $comp(1) $comp(2) $comp(3) $comp(4) $comp(5)]
foreach cell $row_cells {
    set bounds($cell) [extent $cell]
}
set bounds($filter) [extent $filter 90]
set bounds($filter_p) [extent $filter_p 90]

# source and drain strips of a placed device, left to right
proc strips {inst nf} {
    if {$nf == 1} {
        lassign [pin $inst D] x0 y
        set x1 [lindex [pin $inst S] 0]
    } else {
        lassign [pin $inst D0] x0 y
        set x1 [lindex [pin $inst S1] 0]
    }
    set list {}
    for {set i 0} {$i <= $nf} {incr i} { lappend list [expr {$x0 + $i * ($x1 - $x0)}] }
    return [list $list $y]
}
proc gate_pads {inst nf} {
    lassign [strips $inst $nf] list
    set y [lindex [pin $inst G] 1]
    set pads {}
    for {set i 0} {$i < $nf} {incr i} {
        lappend pads [expr {([lindex $list $i] + [lindex $list [expr {$i + 1}]]) / 2.0}]
    }
    return [list $pads $y]
}
# M2 strap over the gate contacts along the top of a device
proc gate_strap {inst nf} {
    lassign [gate_pads $inst $nf] pads y
    rect m2 [expr {[lindex $pads 0] - 0.19}] [expr {$y - 0.2}] [expr {[lindex $pads end] + 0.19}] [expr {$y + 0.2}]
    return [list [lindex $pads 0] $y]
}
# M1 stub out of a guard ring's side, with a via stack on it outside the ring.
# The generator's gate contacts leave no room for a via on the ring itself,
# whose side runs 0.51 um outside the edge strip.
proc ring_stub {x_strip side y top_layer} {
    set ring [expr {$x_strip + 0.51 * $side}]
    set xv [expr {$ring + 0.6 * $side}]
    rect m1 $ring [expr {$y - 0.2}] $xv [expr {$y + 0.2}]
    stack $xv $y 1 $top_layer 0.36 0.45
    return $xv
}
# drain to gate on M2, for a diode-connected device
proc diode_link {inst} {
    lassign [strips $inst 1] list y
    lassign [gate_pads $inst 1] pads gy
    set xd [lindex $list 0]
    set y [expr {$y - 0.15}]
    stack $xd $y 1 2 0.36 0.45
    rect m2 [expr {$xd - 0.15}] $y [lindex $pads 0] [expr {$gy + 0.2}]
}
proc bus_point {net y} {
    global bus_ends
    lappend bus_ends($net) $y
}

set nf_gate_n [expr {int([size_of $nmos_size ng 1])}]
set nf_gate_p [expr {int([size_of $pmos_size ng 1])}]
set nf_cap(cn) [expr {int([size_of $filter_c_n ng 1])}]
set nf_cap(cp) [expr {int([size_of $filter_c ng 1])}]
set nf_cap(cb) [expr {int([size_of $bypass_c ng 1])}]
set finger_min [expr {min([size_of $nmos_size w] / $nf_gate_n, [size_of $pmos_size w] / $nf_gate_p)}]
set strap_offset [expr {min(1.0, $finger_min / 4.0)}]
set device_height 0
foreach cell $row_cells {
    lassign $bounds($cell) x1 y1 x2 y2
    set device_height [expr {max($device_height, $y2 - $y1)}]
}
set filter_height [expr {[lindex $bounds($filter) 3] - [lindex $bounds($filter) 1]}]
set filter_p_height [expr {[lindex $bounds($filter_p) 3] - [lindex $bounds($filter_p) 1]}]
set filter_length [expr {[lindex $bounds($filter) 2] - [lindex $bounds($filter) 0]}]
set row_height [snap [expr {$device_height + 4.3 + $filter_p_height + 2 * $filter_height + 3.0 + 2.0}]]
set row_x0 [expr {$bus_x0 + 0.9 * [llength $bus_nets] + 2.0}]
set space 2.0

# filter capacitors reach the substrate ring through an M5 spine, since a
# source tied only through the substrate counts as open
set spine_x [expr {$row_x0 - 1.0}]
set spine_ends [list $upper]
stack $right $upper 1 5 0.45 0.45
rect m5 $right [expr {$upper - 0.3}] $spine_x [expr {$upper + 0.3}]

# one row for each section: gates, compensation, filter capacitors, the
# bypass of the NMOS gate filter, the discharge switch and the diode
for {set k 0} {$k < 6} {incr k} {
    set upper_net [expr {$k == 0 ? "top" : "s$k"}]
    set lower_net s[expr {$k + 1}]
    set row_top [expr {$upper - $k * $row_height}]
    set y_rp [snap [expr {$row_top - 1.0 - $filter_p_height / 2.0}]]
    set y_rn [snap [expr {$y_rp - $filter_p_height / 2.0 - 1.0 - $filter_height / 2.0}]]
    set y_rb [snap [expr {$y_rn - $filter_height - 1.0}]]
    set y_line_p [snap [expr {$y_rb - $filter_height / 2.0 - 1.2}]]
    set y_line_n [expr {$y_line_p - 0.7}]
    set y_line_b [expr {$y_line_n - 0.7}]
    set y_mid [snap [expr {$y_line_b - 0.8 - $device_height / 2.0}]]

    set x $row_x0
    foreach {cell name} [list $gate_n gn$k $gate_p gp$k $comp($k) comp$k $cap_n cn$k \
                             $cap_p cp$k $bypass_cap cb$k $bypass_n bn$k $discharge_n dn$k $diode_p dp$k] {
        lassign $bounds($cell) x1 y1 x2 y2
        if {$name eq "dn$k"} {
            set x [expr {max($x, $row_x0 + 5.0 + $filter_length)}]
        }
        place $cell $name [expr {$x - $x1}] $y_mid
        set x [expr {$x - $x1 + $x2 + $space}]
    }

    # upper and lower section nodes on M4 straps, the lower one kept 0.75 um
    # under the compensation resistor's top, whose strap passes over the gates
    lassign [pin comp$k R1] xc y_c
    lassign [pin comp$k R2] xc y_r2
    set offset [expr {min($strap_offset, $y_c - $y_mid - 0.75)}]
    if {$offset < 0.4} { error "compensation resistor $k is too short for its straps" }
    set y_u [expr {$y_mid - $offset}]
    set y_s [expr {$y_mid + $offset}]
    foreach {inst nf} [list gn$k $nf_gate_n gp$k $nf_gate_p] {
        lassign [strips $inst $nf] list y
        set i 0
        foreach xs_strip $list {
            stack $xs_strip [expr {$i % 2 ? $y_s : $y_u}] 1 4
            incr i
        }
    }
    lassign [strips gp$k $nf_gate_p] list y
    ring_stub [lindex $list 0] -1 $y_u 4
    stack $xc $y_c 1 4
    stack $xc $y_r2 1 4
    rect m4 [expr {$xc - 0.2}] $y_r2 [expr {$xc + 0.2}] $y_s
    rect m4 [expr {$bus_x($upper_net) - 0.2}] [expr {$y_u - 0.2}] [lindex $list end] [expr {$y_u + 0.2}]
    rect m4 [expr {$bus_x($lower_net) - 0.2}] [expr {$y_s - 0.2}] [expr {$xc + 0.2}] [expr {$y_s + 0.2}]
    rect m4 [expr {$bus_x(c$k) - 0.2}] [expr {$y_c - 0.2}] $xc [expr {$y_c + 0.2}]
    foreach {net y} [list $upper_net $y_u $lower_net $y_s c$k $y_c] {
        stack $bus_x($net) $y 3 4 0.36 0.45
        bus_point $net $y
    }

    # gate lines: gn on M2, gp on M3
    lassign [gate_strap gn$k $nf_gate_n] xg yg
    rect m2 [expr {$xg - 0.15}] $yg [expr {$xg + 0.15}] $y_line_n
    lassign [gate_strap gp$k $nf_gate_p] xg_p yg
    stack $xg_p $yg 2 3 0.36 0.45
    rect m3 [expr {$xg_p - 0.15}] $yg [expr {$xg_p + 0.15}] $y_line_p
    foreach cap {cn cp cb} {
        lassign [strips $cap$k $nf_cap($cap)] list y
        foreach xs_strip $list { stack $xs_strip $y 1 2 0.36 0.45 }
        set xv [ring_stub [lindex $list 0] -1 $y 5]
        rect m2 $xv [expr {$y - 0.15}] [lindex $list end] [expr {$y + 0.15}]
        rect m5 $spine_x [expr {$y - 0.3}] $xv [expr {$y + 0.3}]
        lappend spine_ends $y
    }
    lassign [gate_strap cn$k $nf_cap(cn)] xg yg
    rect m2 [expr {$xg - 0.15}] $yg [expr {$xg + 0.15}] $y_line_n
    lassign [gate_strap cp$k $nf_cap(cp)] xg yg
    stack $xg $yg 2 3 0.36 0.45
    rect m3 [expr {$xg - 0.15}] $yg [expr {$xg + 0.15}] $y_line_p
    diode_link dp$k
    lassign [gate_strap dn$k 1] xg_dn yg_dn
    lassign [gate_strap dp$k 1] xg yg
    stack $xg $yg 2 3 0.36 0.45
    rect m3 [expr {$xg - 0.15}] $yg [expr {$xg + 0.15}] $y_line_p
    lassign [strips dp$k 1] list y
    set y [expr {$y - 0.15}]
    set xv [ring_stub [lindex $list 1] 1 $y 2]
    rect m2 [lindex $list 1] [expr {$y - 0.15}] $xv [expr {$y + 0.15}]
    set x_dp_source [lindex $list 1]
    set y_dp_source $y
    lassign [strips dn$k 1] list y
    set y [expr {$y - 0.15}]
    set x_dn_source [lindex $list 1]
    set y_dn_source $y

    # discharge switch: drain to the gn line on M3, stepped left of the gate
    # strap; gate to trim over M5, where trim_b's M4 riser is in the way
    set x_riser [expr {[lindex $list 0] - 0.76}]
    stack [lindex $list 0] $y 1 2 0.36 0.45
    rect m2 [expr {$x_riser - 0.18}] [expr {$y - 0.15}] [lindex $list 0] [expr {$y + 0.15}]
    stack $x_riser $y 2 3 0.36 0.45
    rect m3 [expr {$x_riser - 0.15}] $y [expr {$x_riser + 0.15}] $y_line_n
    stack $x_riser $y_line_n 2 3 0.36 0.45
    set x_line_n_end [expr {$x_riser + 0.18}]
    set x_dn_gate [expr {$xg_dn - 0.25}]
    stack $x_dn_gate $yg_dn 2 5 0.36 0.45
    rect m5 $x_dn_gate [expr {$yg_dn - 0.3}] $x_dp_source [expr {$yg_dn + 0.3}]
    stack $x_dp_source $yg_dn 4 5 0.36 0.45

    # bypass: both gates up to the by track on M4, the switch drain to the gn
    # line on M3, source and well to trim_b at dn's source. The switch's gate
    # via sits right of its pad, clear of the drain's M3 riser.
    foreach {inst nf shift} [list cb$k $nf_cap(cb) 0 bn$k 1 0.7] {
        lassign [gate_strap $inst $nf] xg_b yg
        rect m2 $xg_b [expr {$yg - 0.2}] [expr {$xg_b + $shift + 0.19}] [expr {$yg + 0.2}]
        set xg_b [expr {$xg_b + $shift}]
        stack $xg_b $yg 2 4 0.36 0.45
        rect m4 [expr {$xg_b - 0.2}] $yg [expr {$xg_b + 0.2}] $y_line_b
    }
    set x_line_b_end [expr {$xg_b + 0.2}]
    lassign [strips bn$k 1] list y
    set y [expr {$y - 0.15}]
    lassign $list x_drain x_source
    stack $x_drain $y 1 3 0.36 0.45
    rect m3 [expr {$x_drain - 0.15}] $y [expr {$x_drain + 0.15}] $y_line_n
    stack $x_drain $y_line_n 2 3 0.36 0.45
    set xv [ring_stub $x_source 1 $y 2]
    rect m2 $x_source [expr {$y - 0.15}] $xv [expr {$y + 0.15}]
    stack $x_source $y 1 4 0.36 0.45
    rect m4 $x_source [expr {$y - 0.2}] $x_dn_source [expr {$y + 0.2}]
    rect m4 [expr {$x_dn_source - 0.2}] [expr {min($y, $y_dn_source)}] \
        [expr {$x_dn_source + 0.2}] [expr {max($y, $y_dn_source)}]

    # filters above the row, gate end on the left
    lassign $bounds($filter) x1 y1 x2 y2
    place $filter rn$k [expr {$row_x0 + 1.0 - $x1}] $y_rn 90
    place $filter rb$k [expr {$row_x0 + 5.0 - $x1}] $y_rb 90
    lassign $bounds($filter_p) x1 y1 x2 y2
    place $filter_p rp$k [expr {$row_x0 + 3.0 - $x1}] $y_rp 90
    rect m2 [expr {$row_x0 - 0.5}] [expr {$y_line_n - 0.15}] $x_line_n_end [expr {$y_line_n + 0.15}]
    rect m3 [expr {$xg_p - 0.15}] [expr {$y_line_p - 0.15}] [expr {$xg + 0.15}] [expr {$y_line_p + 0.15}]
    foreach {inst source_x source_y net} [list rn$k $x_dn_source $y_dn_source trim_b$k \
                                              rp$k $x_dp_source $y_dp_source trim$k] {
        lassign [pin $inst R1] x_a y_f
        lassign [pin $inst R2] x_b
        set x_gate [expr {min($x_a, $x_b)}]
        set x_trim [expr {max($x_a, $x_b)}]
        if {$inst eq "rn$k"} {
            stack $x_gate $y_f 1 2 0.36 0.45
            rect m2 [expr {$x_gate - 0.15}] $y_line_n [expr {$x_gate + 0.15}] $y_f
            rect m2 [expr {min($x_gate, $row_x0) - 0.5}] [expr {$y_line_n - 0.15}] $row_x0 [expr {$y_line_n + 0.15}]
        } else {
            stack $x_gate $y_f 1 3 0.36 0.45
            rect m3 [expr {$x_gate - 0.15}] $y_line_p [expr {$x_gate + 0.15}] $y_f
            rect m3 [expr {$x_gate - 0.15}] [expr {$y_line_p - 0.15}] $xg_p [expr {$y_line_p + 0.15}]
        }
        stack $x_trim $y_f 1 4
        stack $source_x $source_y 1 4 0.36 0.45
        rect m4 [expr {$source_x - 0.2}] $source_y [expr {$source_x + 0.2}] [expr {$y_f + 0.2}]
        rect m4 [expr {$x_trim - 0.2}] [expr {$y_f - 0.2}] [expr {$source_x + 0.2}] [expr {$y_f + 0.2}]
        label_at $net m4 [expr {$source_x - 0.2}] [expr {$y_f - 0.2}] [expr {$source_x + 0.2}] [expr {$y_f + 0.2}]
        set y_trim($inst) $y_f
    }

    # bypass resistor: by end down to its track, trim_b end up to rn's strap
    lassign [pin rb$k R1] x_a y_f
    lassign [pin rb$k R2] x_b
    set x_by [expr {min($x_a, $x_b)}]
    set x_trim [expr {max($x_a, $x_b)}]
    stack $x_by $y_f 1 4
    rect m4 [expr {$x_by - 0.2}] [expr {$y_line_b - 0.2}] [expr {$x_by + 0.2}] $y_f
    rect m4 [expr {$x_by - 0.2}] [expr {$y_line_b - 0.2}] $x_line_b_end [expr {$y_line_b + 0.2}]
    stack $x_trim $y_f 1 4
    rect m4 [expr {$x_trim - 0.2}] $y_f [expr {$x_trim + 0.2}] $y_trim(rn$k)
}

set spine_ends [lsort -real $spine_ends]
rect m5 [expr {$spine_x - 0.3}] [expr {[lindex $spine_ends 0] - 0.3}] [expr {$spine_x + 0.3}] [expr {[lindex $spine_ends end] + 0.3}]

# bus lines, each only as long as its taps need
foreach net $bus_nets {
    set ys [lsort -real $bus_ends($net)]
    rect m3 [expr {$bus_x($net) - 0.2}] [expr {[lindex $ys 0] - 0.3}] \
        [expr {$bus_x($net) + 0.2}] [expr {[lindex $ys end] + 0.3}]
}
set y_top [lindex [lsort -real $bus_ends(top)] end]
label_at top m3 [expr {$bus_x(top) - 0.2}] [expr {$y_top - 0.3}] [expr {$bus_x(top) + 0.2}] [expr {$y_top + 0.3}]
label_at bottom m1 [expr {$right - 0.2}] [expr {$upper}] [expr {$right + 0.2}] [expr {$upper + 0.2}]
foreach net {s1 s2 s3 s4 s5 s6} {
    set y [lindex [lsort -real $bus_ends($net)] 0]
    box values [snap [expr {$bus_x($net) - 0.2}]]um [snap [expr {$y - 0.3}]]um \
        [snap [expr {$bus_x($net) + 0.2}]]um [snap [expr {$y + 0.3}]]um
    label $net c m3
}

select top cell
gds write $output
quit -noprompt
