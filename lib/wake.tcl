# Wake judgement: the wake deck's run reduced to one record a tone period,
# then the power-down current, each wake and the state after repeated mode
# changes against the state after the supply ramp

source [file join [file dirname [file normalize [info script]]] measure.tcl]
source [file join [file dirname [file normalize [info script]]] startup.tcl]

namespace eval wake {
    # the tone, and the deck's time line (benches/wake.sp); every edge sits
    # on a period boundary except the pulse's fall
    variable frequency 2e6
    variable period 0.5e-6
    variable stop 150e-6

    # wrdata order of the deck, the start-up deck's vectors with one time
    # column first (wr_singlescale)
    variable vectors $startup::vectors
    variable outputs {dm_i1 dm_q1 dm_i2 dm_q2 dm_i3 dm_q3}
    variable commons $startup::commons

    # windows in seconds: the state after the ramp and after the second
    # wake (positive sequence), the negative sequence after each, and the
    # last 5 us of each power-down
    variable ramp_pos {26e-6 30e-6}
    variable ramp_neg {36e-6 40e-6}
    variable second_pos {116e-6 120e-6}
    variable second_neg {126e-6 130e-6}
    variable sleeps {{55e-6 60e-6} {95e-6 100e-6}}

    # each wake: pwdn's fall, the end of its segment, and its final window
    variable wakes {
        first  {60e-6 80e-6 {76e-6 80e-6}}
        second {100e-6 120e-6 {116e-6 120e-6}}
        pulse  {135.05e-6 150e-6 {146e-6 150e-6}}
    }

    # bands: the start-up bench's, and for the tone 2 % of its final amplitude
    variable idd_band $startup::idd_band
    variable voltage_band $startup::voltage_band
    variable dc_band $startup::voltage_band
    variable amplitude_band 0.02
}

# One record a period from the deck's rows {t v1 ... v14}: the mean of every
# vector, and for each differential output the cosine and sine parts of its
# 2 MHz component. Records are lists in the order of wake::fields.
proc wake::fields {} {
    variable vectors
    variable outputs
    set names $vectors
    foreach name $outputs {
        lappend names re_$name im_$name
    }
    return $names
}

proc wake::periods {rows} {
    variable vectors
    variable outputs
    variable period
    variable frequency
    variable stop
    set what "wake::periods"
    set width [expr {1 + [llength $vectors]}]
    set count [expr {int(round($stop / $period))}]
    if {[llength $rows] < 2} {
        error "$what: need at least two rows"
    }
    set previous ""
    set index 0
    foreach row $rows {
        incr index
        if {[llength $row] != $width} {
            error "$what: row $index has [llength $row] fields, expected $width"
        }
        if {$previous ne "" && [lindex $row 0] < [lindex $previous 0]} {
            error "$what: time goes back at row $index"
        }
        set previous $row
    }
    if {[lindex $rows 0 0] > 1e-3 * $period || [lindex $rows end 0] < (1.0 - 1e-9) * $stop} {
        error "$what: the run covers [lindex $rows 0 0] to [lindex $rows end 0] s, not 0 to $stop s"
    }

    set omega [expr {2.0 * acos(-1.0) * $frequency}]
    set nvec [llength $vectors]
    # column of each output among the vectors
    set output_columns [lmap name $outputs {lsearch $vectors $name}]
    set zero [lrepeat [expr {$nvec + 2 * [llength $outputs]}] 0.0]
    set sums [lrepeat $count $zero]

    # every step between rows, split at period boundaries, by trapezoids; the
    # first row may sit a few picoseconds after zero, which the first period
    # (in no window) loses
    set previous [lindex $rows 0]
    foreach row [lrange $rows 1 end] {
        set ta [lindex $previous 0]
        set tb [lindex $row 0]
        if {$tb > $ta} {
            set s0 $ta
            while {$s0 < $tb} {
                set k [expr {int(floor($s0 / $period + 1e-9))}]
                if {$k >= $count} {
                    break
                }
                set s1 [expr {min($tb, ($k + 1) * $period)}]
                if {$s1 <= $s0} {
                    break
                }
                set fa [expr {($s0 - $ta) / ($tb - $ta)}]
                set fb [expr {($s1 - $ta) / ($tb - $ta)}]
                set h [expr {0.5 * ($s1 - $s0)}]
                set ca [expr {cos($omega * $s0)}]
                set cb [expr {cos($omega * $s1)}]
                set sa [expr {sin($omega * $s0)}]
                set sb [expr {sin($omega * $s1)}]
                set record [lindex $sums $k]
                set values0 {}
                set values1 {}
                for {set j 0} {$j < $nvec} {incr j} {
                    set va [lindex $previous [expr {$j + 1}]]
                    set vb [lindex $row [expr {$j + 1}]]
                    set v0 [expr {$va + $fa * ($vb - $va)}]
                    set v1 [expr {$va + $fb * ($vb - $va)}]
                    lset record $j [expr {[lindex $record $j] + $h * ($v0 + $v1)}]
                    lappend values0 $v0
                    lappend values1 $v1
                }
                set j $nvec
                foreach column $output_columns {
                    set v0 [lindex $values0 $column]
                    set v1 [lindex $values1 $column]
                    lset record $j [expr {[lindex $record $j] + $h * ($v0 * $ca + $v1 * $cb)}]
                    incr j
                    lset record $j [expr {[lindex $record $j] + $h * ($v0 * $sa + $v1 * $sb)}]
                    incr j
                }
                lset sums $k $record
                set s0 $s1
            }
        }
        set previous $row
    }

    # means, and the 2 MHz component as 2/T times its integral
    set records {}
    foreach record $sums {
        set out {}
        set j 0
        foreach value $record {
            if {$j < $nvec} {
                lappend out [expr {$value / $period}]
            } else {
                lappend out [expr {2.0 * $value / $period}]
            }
            incr j
        }
        lappend records $out
    }
    return $records
}

# Reads records back from a table written by wake::write_periods
proc wake::read_periods {file} {
    variable stop
    variable period
    set ncols [expr {1 + [llength [fields]]}]
    set rows [measure::read_table $file $ncols 1]
    set count [expr {int(round($stop / $period))}]
    if {[llength $rows] != $count} {
        error "wake::read_periods: $file has [llength $rows] periods, expected $count"
    }
    set records {}
    set index 0
    foreach row $rows {
        if {[lindex $row 0] != $index} {
            error "wake::read_periods: $file row [expr {$index + 1}] is period [lindex $row 0], expected $index"
        }
        lappend records [lrange $row 1 end]
        incr index
    }
    return $records
}

proc wake::write_periods {file records header} {
    set channel [open $file w]
    foreach line [split $header \n] {
        puts $channel "# $line"
    }
    puts $channel "# period [join [fields] { }]"
    set index 0
    foreach record $records {
        puts $channel "$index [join [lmap value $record {format %.7g $value}] { }]"
        incr index
    }
    close $channel
}

# Field of a record by name
proc wake::get {record name} {
    set index [lsearch -exact [fields] $name]
    if {$index < 0} {
        error "wake::get: no field $name"
    }
    return [lindex $record $index]
}

# Indices of the periods that lie inside [t0, t1]
proc wake::span {t0 t1} {
    variable period
    set first [expr {int(round($t0 / $period))}]
    set last [expr {int(round($t1 / $period)) - 1}]
    if {abs($first * $period - $t0) > 1e-3 * $period || abs(($last + 1) * $period - $t1) > 1e-3 * $period} {
        error "wake::span: \[$t0, $t1\] is not a whole number of periods"
    }
    return [list $first $last]
}

# Average of every field over the periods of a window; the 2 MHz parts
# average as phasors, since every period starts at a whole period
proc wake::average {records window} {
    lassign [span {*}$window] first last
    set total [lrepeat [llength [fields]] 0.0]
    for {set k $first} {$k <= $last} {incr k} {
        set j 0
        foreach value [lindex $records $k] {
            lset total $j [expr {[lindex $total $j] + $value}]
            incr j
        }
    }
    set n [expr {$last - $first + 1}]
    return [lmap value $total {expr {$value / $n}}]
}

proc wake::amplitude {record name} {
    return [expr {hypot([get $record re_$name], [get $record im_$name])}]
}

# The wake beginning at pwdn's fall: the first time from which every period
# average stays in its band around the final window's value (differential
# DC around zero). A final state outside the start-up bench's windows, or a
# quantity still out of band inside the final window, is a fault, and the
# wake then takes its whole segment.
proc wake::judge_wake {records fall end final temp res} {
    variable period
    variable outputs
    variable commons
    variable idd_band
    variable voltage_band
    variable dc_band
    variable amplitude_band

    set last_state [average $records $final]
    set idd [get $last_state idd]

    # the final state against the start-up bench's windows
    set state {}
    foreach name [list idd vcm {*}$commons] {
        dict set state $name [get $last_state $name]
    }
    set faults [startup::state_faults $state $temp $res]

    # the last period out of band, from the period holding the fall
    set first [expr {int(floor($fall / $period + 1e-9))}]
    set last [expr {int(round($end / $period)) - 1}]
    lassign [span {*}$final] final_first -
    set settled $fall
    set slowest ""
    for {set k $first} {$k <= $last} {incr k} {
        set record [lindex $records $k]
        set out {}
        if {abs([get $record idd] - $idd) > $idd_band * abs($idd)} {
            lappend out idd
        }
        foreach name [list vcm {*}$commons] {
            if {abs([get $record $name] - [get $last_state $name]) > $voltage_band} {
                lappend out $name
            }
        }
        foreach name $outputs {
            if {abs([get $record $name]) > $dc_band} {
                lappend out "$name dc"
            }
            set target [amplitude $last_state $name]
            if {abs([amplitude $record $name] - $target) > $amplitude_band * $target} {
                lappend out "$name amplitude"
            }
        }
        if {[llength $out] > 0} {
            set settled [expr {($k + 1) * $period}]
            set slowest [join $out {, }]
            if {$k >= $final_first} {
                lappend faults [format "still out of band at %.2f us: %s" [expr {1e6 * $k * $period}] $slowest]
                break
            }
        }
    }
    if {[llength $faults] > 0} {
        set time [expr {$end - $fall}]
    } else {
        set time [expr {max(0.0, $settled - $fall)}]
    }
    return [dict create wake_us [expr {1e6 * $time}] slowest $slowest faults $faults]
}

# IRR of the I and Q outputs from a positive and a negative window
proc wake::irr {records pos neg} {
    set p [average $records $pos]
    set n [average $records $neg]
    set result {}
    foreach name {dm_i3 dm_q3} {
        set wanted [amplitude $p $name]
        set image [amplitude $n $name]
        if {$wanted <= 0.0 || $image <= 0.0} {
            error "wake::irr: no tone at $name"
        }
        dict set result $name [measure::db [expr {$wanted / $image}]]
    }
    return $result
}

# Every figure of the run from its period records
proc wake::judge {records temp res} {
    variable sleeps
    variable wakes
    variable ramp_pos
    variable ramp_neg
    variable second_pos
    variable second_neg
    variable outputs
    variable commons

    set result {}
    # power-down current: the larger of the two sleeps' last 5 us
    set sleep 0.0
    foreach window $sleeps {
        set sleep [expr {max($sleep, [get [average $records $window] idd])}]
    }
    dict set result pwdn_ua [expr {1e6 * $sleep}]

    dict for {name spec} $wakes {
        lassign $spec fall end final
        dict set result $name [judge_wake $records $fall $end $final $temp $res]
    }

    # the state after the second wake against the state after the ramp
    set irr_ramp [irr $records $ramp_pos $ramp_neg]
    set irr_second [irr $records $second_pos $second_neg]
    set irr_shift 0.0
    dict for {name value} $irr_ramp {
        set irr_shift [expr {max($irr_shift, abs([dict get $irr_second $name] - $value))}]
    }
    set before [average $records $ramp_pos]
    set after [average $records $second_pos]
    set offset_shift 0.0
    foreach name $outputs {
        set offset_shift [expr {max($offset_shift, abs([get $after $name] - [get $before $name]))}]
    }
    set cm_shift 0.0
    foreach name $commons {
        set cm_shift [expr {max($cm_shift, abs([get $after $name] - [get $before $name]))}]
    }
    dict set result irr_ramp $irr_ramp
    dict set result irr_second $irr_second
    dict set result irr_shift_db $irr_shift
    dict set result offset_shift_mv [expr {1e3 * $offset_shift}]
    dict set result cm_shift_mv [expr {1e3 * $cm_shift}]
    return $result
}
