# Start-up judgement: the state at the stop against the bias design

source [file join [file dirname [file normalize [info script]]] measure.tcl]

namespace eval startup {
    variable ramp_end 10e-6
    variable stop 100e-6

    # wrdata order of the start-up deck; every vector has its own time column
    variable vectors {idd vcm cm_i1 cm_q1 cm_i2 cm_q2 cm_i3 cm_q3 dm_i1 dm_q1 dm_i2 dm_q2 dm_i3 dm_q3}
    variable commons {cm_i1 cm_q1 cm_i2 cm_q2 cm_i3 cm_q3}

    # Supply current of the whole filter at 27 C with nominal resistors:
    # 18 units of 53 uA, 6 cmfb of 2 core currents, and in bias_gen the core,
    # vcm, the vbp servo's replica and amplifier (6.3 core currents) and the
    # start-up leg, with a core current of 5.4 uA.
    variable idd_design 1.06e-3
    variable idd_window 0.25

    # res_high_po sheet resistance by corner, and its temperature coefficient
    variable sheet {nominal 325.0 high 370.0 low 277.0}
    variable tc1 0.514e-3

    # vcm range from headroom: below 0.90 V the units' tails leave saturation,
    # above 1.20 V the loads lose their 0.26 V source drop plus saturation at
    # 1.62 V
    variable vcm_range {0.90 1.20}
    variable cm_window 0.050

    # settling bands: relative for the current, absolute for voltages
    variable idd_band 0.02
    variable voltage_band 0.010
}

# The constant-gm core holds each unit's Gm at 1/R, and in weak inversion its
# current goes as kT/(q R), so the supply current scales with T over R.
proc startup::design_current {temp res} {
    variable idd_design
    variable sheet
    variable tc1
    set temp [measure::number $temp "startup::design_current: temperature"]
    if {$res in {"" None none typ typical nom nominal}} {
        set res nominal
    }
    if {![dict exists $sheet $res]} {
        error "startup::design_current: unknown resistor corner \"$res\""
    }
    set r_nominal [dict get $sheet nominal]
    set r_corner [expr {[dict get $sheet $res] * (1.0 + $tc1 * ($temp - 27.0))}]
    return [expr {$idd_design * ($temp + 273.15) / 300.15 * $r_nominal / $r_corner}]
}

# Columns of the deck's table as a dict of lists, with the time under "time"
proc startup::columns {rows} {
    variable vectors
    set count [expr {2 * [llength $vectors]}]
    foreach row $rows {
        if {[llength $row] != $count} {
            error "startup::columns: a row has [llength $row] fields, expected $count"
        }
    }
    dict set result time {}
    foreach name $vectors { dict set result $name {} }
    foreach row $rows {
        dict lappend result time [lindex $row 0]
        set column 1
        foreach name $vectors {
            dict lappend result $name [lindex $row $column]
            incr column 2
        }
    }
    measure::ascending [dict get $result time] "startup time"
    return $result
}

# Time at which a quantity last entered its band around a centre
proc startup::entry {times values centre band} {
    set last_out -1
    set index 0
    foreach value $values {
        if {abs($value - $centre) > $band} {
            set last_out $index
        }
        incr index
    }
    if {$last_out < 0} {
        return [lindex $times 0]
    }
    if {$last_out == [llength $values] - 1} {
        return [lindex $times end]
    }
    set ta [lindex $times $last_out]
    set tb [lindex $times [expr {$last_out + 1}]]
    set da [expr {abs([lindex $values $last_out] - $centre)}]
    set db [expr {abs([lindex $values [expr {$last_out + 1}]] - $centre)}]
    return [expr {$ta + ($da - $band) / ($da - $db) * ($tb - $ta)}]
}

# Faults of a settled state, a dict with idd, vcm and each output common
# mode: the supply current against the design at the corner, vcm in its
# range and each common mode near vcm. The wake judgement uses it too.
proc startup::state_faults {state temp res} {
    variable idd_window
    variable vcm_range
    variable cm_window
    variable commons
    set faults {}
    set design [design_current $temp $res]
    set idd [dict get $state idd]
    if {abs($idd - $design) > $idd_window * $design} {
        lappend faults [format "supply current %.4g A outside %.4g A +/- %g %%" \
                $idd $design [expr {100 * $idd_window}]]
    }
    set vcm [dict get $state vcm]
    lassign $vcm_range vcm_low vcm_high
    if {$vcm < $vcm_low || $vcm > $vcm_high} {
        lappend faults [format "vcm %.4g V outside %g to %g V" $vcm $vcm_low $vcm_high]
    }
    foreach name $commons {
        set offset [expr {[dict get $state $name] - $vcm}]
        if {abs($offset) > $cm_window} {
            lappend faults [format "%s %.4g V is %+.1f mV from vcm" \
                    $name [dict get $state $name] [expr {1e3 * $offset}]]
        }
    }
    return $faults
}

# Returns a dict: settle_us, idd, the designed current, the largest output
# common-mode error against vcm (signed, and its vector), and the faults
# found in the final state. Any fault makes settle_us the whole run after the ramp.
proc startup::judge {rows temp res} {
    variable ramp_end
    variable stop
    variable commons
    variable idd_band
    variable voltage_band

    set wave [columns $rows]
    set times [dict get $wave time]
    if {[lindex $times end] < 0.999 * $stop} {
        error "startup::judge: the transient stops at [lindex $times end] s, before $stop s"
    }
    set final {}
    dict for {name values} $wave {
        dict set final $name [lindex $values end]
    }

    # absolute checks of the final state
    set faults [state_faults $final $temp $res]
    set design [design_current $temp $res]
    set idd [dict get $final idd]
    set vcm [dict get $final vcm]
    set cm_error 0.0
    set cm_worst ""
    foreach name $commons {
        set offset [expr {[dict get $final $name] - $vcm}]
        if {$cm_worst eq "" || abs($offset) > abs($cm_error)} {
            set cm_error $offset
            set cm_worst $name
        }
    }

    # settling: the current to its final value, voltages to their final
    # values, differential outputs to zero
    set settle [lindex $times 0]
    set slowest ""
    set entries {}
    dict for {name values} $wave {
        if {$name eq "time"} {
            continue
        }
        if {$name eq "idd"} {
            set centre $idd
            set band [expr {$idd_band * abs($idd)}]
        } elseif {[string match dm_* $name]} {
            set centre 0.0
            set band $voltage_band
        } else {
            set centre [dict get $final $name]
            set band $voltage_band
        }
        if {$band <= 0.0} {
            lappend faults "$name has no band: final value $centre"
            continue
        }
        set time [entry $times $values $centre $band]
        if {$time >= [lindex $times end]} {
            lappend faults [format "%s never settles: %.4g at the stop" $name [lindex $values end]]
        }
        dict set entries $name $time
        if {$slowest eq "" || $time > $settle} {
            set settle $time
            set slowest $name
        }
    }

    if {[llength $faults] > 0} {
        set settle_us [expr {1e6 * ($stop - $ramp_end)}]
    } else {
        set settle_us [expr {max(0.0, 1e6 * ($settle - $ramp_end))}]
    }
    return [dict create settle_us $settle_us idd $idd design $design vcm $vcm \
            cm_error $cm_error cm_worst $cm_worst \
            slowest $slowest entries $entries faults $faults]
}
