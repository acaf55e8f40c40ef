# Figures of the real-number model from the transistor runs of bench/model.tcl

# the bench's external resistor, pad and supply ripple
set model_rext_ohm 120e3
set model_cpad_f 2e-12
set model_ripple_v 0.05

proc value_of {values name} {
    if {![dict exists $values $name]} {
        error "no value of $name"
    }
    set value [dict get $values $name]
    if {![string is double -strict $value]} {
        error "$name is not a number: $value"
    }
    return $value
}

# Quadratic through three points (temperature, value), about t0: returns the
# value at t0 and the first and second coefficients relative to it.
proc relative_drift {points t0} {
    if {[llength $points] != 3} {
        error "a temperature fit needs three points"
    }
    lassign $points p0 p1 p2
    lassign $p0 x0 y0
    lassign $p1 x1 y1
    lassign $p2 x2 y2
    if {$x0 == $x1 || $x1 == $x2 || $x0 == $x2} {
        error "the temperature points are not distinct"
    }
    # divided differences of y = a + b (x - x0) + c (x - x0) (x - x1)
    set d01 [expr {($y1 - $y0) / double($x1 - $x0)}]
    set d12 [expr {($y2 - $y1) / double($x2 - $x1)}]
    set c [expr {($d12 - $d01) / double($x2 - $x0)}]
    set value [expr {$y0 + $d01 * ($t0 - $x0) + $c * ($t0 - $x0) * ($t0 - $x1)}]
    set slope [expr {$d01 + $c * (2.0 * $t0 - $x0 - $x1)}]
    if {$value <= 0} {
        error "the fitted value at $t0 C is not positive"
    }
    return [list $value [expr {$slope / $value}] [expr {$c / $value}]]
}

# RS at a code from the code-0 value and the six sections
proc rs_of_code {zero sections code} {
    set r $zero
    for {set k 0} {$k < 6} {incr k} {
        if {($code >> $k) & 1} {
            set r [expr {$r + [lindex $sections $k]}]
        }
    }
    return $r
}

# The sections are read from codes 1, 2, 4 to 32. Returns the zero, the six
# sections and the worst misfit over the 64 codes in %.
proc sense_fit {sense} {
    set zero [value_of $sense rs_0]
    if {$zero <= 0} {
        error "RS at code 0 is not positive"
    }
    set sections {}
    for {set k 0} {$k < 6} {incr k} {
        set section [expr {[value_of $sense rs_[expr {1 << $k}]] - $zero}]
        if {$section <= 0} {
            error "section $k does not add resistance"
        }
        lappend sections $section
    }
    set worst 0.0
    for {set code 0} {$code < 64} {incr code} {
        set measured [value_of $sense rs_$code]
        set misfit [expr {abs([rs_of_code $zero $sections $code] - $measured) / $measured * 100}]
        if {$misfit > $worst} {
            set worst $misfit
        }
    }
    return [list $zero $sections $worst]
}

# Every figure of pyrcal_params.svh, as a dict in the order of the file
proc model_params {vdd temp code dv held core sense comparator} {
    global model_rext_ohm model_cpad_f model_ripple_v
    if {$code < 0 || $code > 63} {
        error "code $code is out of range"
    }
    if {$dv == 0} {
        error "the supply step is zero"
    }
    set p [dict create VDD_V $vdd TEMP_C $temp]

    # bandgap and start-up
    set vref [value_of $held vref_b]
    set vcmp [value_of $held vcmp_b]
    if {$vref < 0.5 || $vref > 2.0 || $vcmp <= 0 || $vcmp >= $vref} {
        error "VREF $vref V and VCMP $vcmp V are not a working bandgap"
    }
    set points {}
    foreach t {-40 27 85} {
        lappend points [list $t [value_of $core core_vref_$t]]
    }
    lassign [relative_drift $points $temp] - vref_tc1 vref_tc2
    set vref_line [expr {([value_of $held vref_d] - $vref) / $dv}]
    set vref_ripple [expr {([value_of $held vref_max] - [value_of $held vref_min]) / 2 / $model_ripple_v}]
    dict set p VREF_V $vref
    dict set p VCMP_V $vcmp
    dict set p VREF_TC1 $vref_tc1
    dict set p VREF_TC2 $vref_tc2
    dict set p VREF_LINE $vref_line
    dict set p VREF_RIPPLE $vref_ripple
    set good_rise [value_of $held good_rise_v]
    set good_fall [value_of $held good_fall_v]
    set ready_delay [value_of $held ready_delay_s]
    if {$good_fall >= $good_rise || $ready_delay <= 0} {
        error "the supply-good trips ($good_rise V rising, $good_fall V falling) or the ready delay ($ready_delay s) are wrong"
    }
    dict set p CORE_ON_V [value_of $held core_on_v]
    dict set p GOOD_RISE_V $good_rise
    dict set p GOOD_FALL_V $good_fall
    dict set p READY_DELAY_S $ready_delay

    # V-to-I amplifier and sense resistor
    set vsense [value_of $held vsense_b]
    dict set p VI_OFFSET_V [expr {$vsense - $vref}]
    lassign [sense_fit $sense] zero sections
    dict set p RS_ZERO_OHM $zero
    for {set k 0} {$k < 6} {incr k} {
        dict set p RS_BIT${k}_OHM [lindex $sections $k]
    }
    set points {}
    foreach t {-40 27 85} {
        lappend points [list $t [value_of $sense rs32_$t]]
    }
    lassign [relative_drift $points $temp] - rs_tc1 rs_tc2
    dict set p RS_TC1 $rs_tc1
    dict set p RS_TC2 $rs_tc2

    # legs
    set rs [rs_of_code $zero $sections $code]
    set iout [value_of $held iout_b]
    set iout_high [value_of $held iout_c]
    if {$iout <= 0 || $iout_high <= 0} {
        error "the output current is not positive"
    }
    set replica [expr {[value_of $held vrext_on] / $model_rext_ohm}]
    if {$replica <= 0} {
        error "the replica current is not positive"
    }
    dict set p OUT_RATIO [expr {$iout * $rs / $vsense}]
    dict set p REPLICA_RATIO [expr {$replica * $rs / [value_of $held vsense_on]}]
    dict set p OUT_CONDUCTANCE [expr {($iout_high - $iout) / $iout / 0.5}]
    dict set p OUT_LINE [expr {([value_of $held iout_d] / $iout_high - 1) / $dv - $vref_line / $vsense}]
    set iout_ripple [expr {([value_of $held iout_max] - [value_of $held iout_min]) / 2 \
        / [value_of $held iout_avg] / $model_ripple_v}]
    dict set p OUT_RIPPLE [expr {$iout_ripple - $vref_ripple / $vsense}]
    set node [expr {[value_of $held rext_tau_s] / $model_rext_ohm - $model_cpad_f}]
    if {$node <= 0} {
        error "the replica node settles faster than REXT with its pad alone"
    }
    dict set p REXT_NODE_F $node

    # comparator
    set delay [value_of $comparator cmp_delay_s]
    if {$delay <= 0} {
        error "the comparator delay is not positive"
    }
    dict set p CMP_OFFSET_V [value_of $comparator cmp_offset_v]
    dict set p CMP_DELAY_S $delay
    return $p
}

# Final code and IOUT in uA of the calibration on transistors, from the cal
# deck's printed code, i_out_ua and done
proc calibration_result {cal} {
    set done [value_of $cal done]
    if {$done != 1} {
        error "the calibration on transistors did not end (done = $done)"
    }
    set code [value_of $cal code]
    if {$code != round($code) || $code < 0 || $code > 63} {
        error "the calibration ended on $code, which is not a trim code"
    }
    set current [value_of $cal i_out_ua]
    if {$current <= 0} {
        error "the calibrated current of $current uA is not positive"
    }
    return [list [expr {int(round($code))}] $current]
}

# model against transistors, in % of the transistors' current
proc agreement_pct {i_model_ua i_tr_ua} {
    foreach current [list $i_model_ua $i_tr_ua] {
        if {![string is double -strict $current] || $current <= 0} {
            error "a calibrated current of $current uA cannot be compared"
        }
    }
    return [expr {abs($i_model_ua - $i_tr_ua) / $i_tr_ua * 100}]
}

proc params_svh {params} {
    set lines [list "// generated by bench/model.tcl from the transistor runs at one corner"]
    set last [lindex [dict keys $params] end]
    dict for {name value} $params {
        lappend lines "    parameter real $name = [format %.9g $value][expr {$name eq $last ? {} : {,}}]"
    }
    return [join $lines "\n"]
}
