# Wake judgement: the period reduction on made-up rows, the judgement on a
# recorded table of period records and on copies of it with one thing changed

source [file join [file dirname [file normalize [info script]]] cases common.tcl]
source [file join $root lib wake.tcl]

set recorded [file join $cases wake_periods_tt.txt]

# Rows in the deck's layout from 0 to 150 us at an uneven step: every vector
# at a constant, except dm_i3, which carries dc plus a 2 MHz cosine.
proc made_up_rows {dc amplitude} {
    set rows {}
    set pi [expr {acos(-1.0)}]
    set t 0.0
    set step 0
    while {$t < 150e-6} {
        set row [list $t 1e-3 1.0 1.0 1.0 1.0 1.0 1.0 1.0 0.0 0.0 0.0 0.0]
        lappend row [expr {$dc + $amplitude * cos(2.0 * $pi * 2e6 * $t)}] 0.0
        lappend rows $row
        # 7 ns and 13 ns in turn, so steps straddle the period boundaries
        set t [expr {$t + (($step % 2) ? 13e-9 : 7e-9)}]
        incr step
    }
    set last [lindex $rows end]
    lset last 0 150e-6
    lset last 13 [expr {$dc + $amplitude}]
    lappend rows $last
    return $rows
}

# The recorded records with one field moved by delta from a time onwards
proc shifted {records name delta from {to 1.0}} {
    set index [lsearch -exact [wake::fields] $name]
    set k 0
    set result {}
    foreach record $records {
        set t [expr {$k * $wake::period}]
        if {$t >= $from - 1e-12 && $t < $to - 1e-12} {
            lset record $index [expr {[lindex $record $index] + $delta}]
        }
        lappend result $record
        incr k
    }
    return $result
}

test wake-1.1 {a period's mean and 2 MHz amplitude from uneven steps} -body {
    set records [wake::periods [made_up_rows 0.004 0.05]]
    set record [lindex $records 137]
    list [llength $records] [wake::get $record dm_i3] [wake::amplitude $record dm_i3] [wake::get $record idd]
} -match near -result {{300 0.004 0.05 1e-3} 2e-5}

test wake-1.2 {the cosine's phase is kept: all in the real part} -body {
    set record [lindex [wake::periods [made_up_rows 0.0 0.05]] 20]
    list [wake::get $record re_dm_i3] [wake::get $record im_dm_i3]
} -match near -result {{0.05 0.0} 2e-5}

test wake-1.3 {a run that stops early is refused} -body {
    wake::periods [lrange [made_up_rows 0.0 0.05] 0 1000]
} -returnCodes error -match glob -result {*not 0 to 150e-6 s*}

test wake-1.4 {a short row is refused} -body {
    set rows [made_up_rows 0.0 0.05]
    lset rows 5 [lrange [lindex $rows 5] 0 10]
    wake::periods $rows
} -returnCodes error -match glob -result {*row 6 has 11 fields, expected 15*}

test wake-1.5 {time going back is refused} -body {
    set rows [made_up_rows 0.0 0.05]
    lset rows 9 0 0.0
    wake::periods $rows
} -returnCodes error -match glob -result {*time goes back at row 10*}

test wake-2.1 {the recorded table has one record a period} -body {
    llength [wake::read_periods $recorded]
} -result 300

test wake-2.2 {the recorded run's figures} -body {
    set result [wake::judge [wake::read_periods $recorded] 27 ""]
    list [dict get $result pwdn_ua] [dict get $result first wake_us] [dict get $result second wake_us] \
            [dict get $result pulse wake_us] [dict get $result irr_shift_db] \
            [dict get $result offset_shift_mv] [dict get $result cm_shift_mv]
} -match near -result {{0.0233 4.5 4.5 3.45 0.003 0.001 0.0} 0.002}

test wake-2.3 {the recorded run's wakes are ready, with no faults} -body {
    set result [wake::judge [wake::read_periods $recorded] 27 ""]
    list [dict get $result first faults] [dict get $result second faults] [dict get $result pulse faults]
} -result {{} {} {}}

test wake-3.1 {a 2 mV offset latched by the second wake is seen} -body {
    set records [shifted [wake::read_periods $recorded] dm_q2 0.002 100e-6]
    dict get [wake::judge $records 27 ""] offset_shift_mv
} -match near -result {2.0 0.002}

test wake-3.2 {a 6 mV common-mode shift after the second wake is seen} -body {
    set records [shifted [wake::read_periods $recorded] cm_i3 -0.006 100e-6]
    dict get [wake::judge $records 27 ""] cm_shift_mv
} -match near -result {6.0 0.002}

test wake-3.3 {a lower image after the second wake moves the IRR} -body {
    set records [wake::read_periods $recorded]
    set image [lindex [wake::irr $records $wake::ramp_pos $wake::ramp_neg] 1]
    # the Q output's image in the second negative window, scaled by 1.1
    set re [lsearch -exact [wake::fields] re_dm_q3]
    set im [lsearch -exact [wake::fields] im_dm_q3]
    lassign [wake::span {*}$wake::second_neg] first last
    for {set k $first} {$k <= $last} {incr k} {
        set record [lindex $records $k]
        lset record $re [expr {1.1 * [lindex $record $re]}]
        lset record $im [expr {1.1 * [lindex $record $im]}]
        lset records $k $record
    }
    dict get [wake::judge $records 27 ""] irr_shift_db
} -match near -result {0.828 0.006}

test wake-3.4 {vcm 20 mV off until 8 us after the first fall makes that wake 8 us} -body {
    set records [shifted [wake::read_periods $recorded] vcm 0.020 60e-6 68e-6]
    dict get [wake::judge $records 27 ""] first wake_us
} -match near -result {8.0 1e-9}

test wake-3.5 {a 3 % dip in the output's amplitude counts} -body {
    set records [wake::read_periods $recorded]
    foreach part {re_dm_i3 im_dm_i3} {
        set index [lsearch -exact [wake::fields] $part]
        for {set k 120} {$k < 130} {incr k} {
            set record [lindex $records $k]
            lset record $index [expr {0.97 * [lindex $record $index]}]
            lset records $k $record
        }
    }
    dict get [wake::judge $records 27 ""] first wake_us
} -match near -result {5.0 1e-9}

test wake-3.6 {a 15 mV differential DC after the pulse counts from its end} -body {
    set records [shifted [wake::read_periods $recorded] dm_i1 0.015 135e-6 141e-6]
    dict get [wake::judge $records 27 ""] pulse wake_us
} -match near -result {5.95 1e-9}

test wake-4.1 {a common mode far from vcm at the end is a fault, and the wake takes its segment} -body {
    set records [shifted [wake::read_periods $recorded] cm_q1 0.080 100e-6 120e-6]
    set wake [dict get [wake::judge $records 27 ""] second]
    list [dict get $wake wake_us] [llength [dict get $wake faults]]
} -match near -result {{20.0 1} 1e-9}

test wake-4.2 {a quantity still moving in the final window is a fault} -body {
    set records [shifted [wake::read_periods $recorded] cm_i2 0.020 116e-6 117e-6]
    set wake [dict get [wake::judge $records 27 ""] second]
    list [dict get $wake wake_us] [string match "still out of band*" [lindex [dict get $wake faults] 0]]
} -match near -result {{20.0 1} 1e-9}

test wake-4.3 {power-down current is the larger of the two sleeps} -body {
    set records [shifted [wake::read_periods $recorded] idd 2e-6 95e-6 100e-6]
    expr {[dict get [wake::judge $records 27 ""] pwdn_ua] > 2.0}
} -result 1

test wake-5.1 {a table with a period missing is refused} -body {
    set folder [scratch_directory wake_missing]
    set records [lrange [wake::read_periods $recorded] 0 end-1]
    wake::write_periods [file join $folder short.txt] $records "made-up short table"
    wake::read_periods [file join $folder short.txt]
} -cleanup {
    file delete -force $folder
} -returnCodes error -match glob -result {*299 periods, expected 300*}

test wake-5.2 {the post script fails without the deck's table} -body {
    set folder [scratch_directory wake_post]
    set ::env(SIGNOFF_DIR) $folder
    set ::env(SIGNOFF_TEMP) 27
    set failed [catch {exec [info nameofexecutable] [file join $root benches wake_post.tcl] 2>@1} output]
    unset ::env(SIGNOFF_DIR) ::env(SIGNOFF_TEMP)
    list $failed [string match "*cannot read*wake.txt*" $output]
} -cleanup {
    file delete -force $folder
} -result {1 1}

# The deck's piecewise-linear sources as lists of {time value}, {vdd} as 1
proc deck_pwl {name} {
    set channel [open [file join $::root benches wake.sp] r]
    set text [regsub -all {\n\+} [read $channel] " "]
    close $channel
    if {![regexp -line "^$name \\S+ \\S+ pwl\\((\[^)\]*)\\)" $text -> body]} {
        error "no pwl source $name in wake.sp"
    }
    set points {}
    foreach {t v} [string map [list u e-6 "{vdd}" 1] $body] {
        lappend points [list $t $v]
    }
    return $points
}

# Times at which a source steps from below half to above (rise) or back
proc deck_edges {points level direction} {
    set edges {}
    foreach a [lrange $points 0 end-1] b [lrange $points 1 end] {
        lassign $a ta va
        lassign $b tb vb
        if {$direction eq "rise" && $va < $level && $vb > $level} { lappend edges $ta }
        if {$direction eq "fall" && $va > $level && $vb < $level} { lappend edges $ta }
    }
    return $edges
}

test wake-6.1 {the deck sleeps where the judgement looks for sleeps and wakes} -body {
    set pwdn [deck_pwl VPD]
    set rises [deck_edges $pwdn 0.5 rise]
    set falls [deck_edges $pwdn 0.5 fall]
    set expected_falls [lmap {name spec} $wake::wakes {lindex $spec 0}]
    set sleep_ends [lmap window $wake::sleeps {lindex $window 1}]
    list [lmap t $falls {format %.2f [expr {1e6 * $t}]}] \
         [lmap t $expected_falls {format %.2f [expr {1e6 * $t}]}] \
         [lmap t [lrange $falls 0 1] {format %.2f [expr {1e6 * $t}]}] \
         [lmap t $sleep_ends {format %.2f [expr {1e6 * $t}]}] \
         [lmap t [lrange $rises 0 1] {format %.2f [expr {1e6 * ($t + 20e-6)}]}]
} -result {{60.00 100.00 135.05} {60.00 100.00 135.05} {60.00 100.00} {60.00 100.00} {60.00 100.00}}

test wake-6.2 {each sequence window lies inside that sequence in the deck} -body {
    set seq [deck_pwl VSEQ]
    set result {}
    foreach {window sign} [list $wake::ramp_pos 1 $wake::ramp_neg -1 $wake::second_pos 1 $wake::second_neg -1] {
        lassign $window t0 t1
        set inside 1
        foreach a [lrange $seq 0 end-1] b [lrange $seq 1 end] {
            lassign $a ta va
            lassign $b tb vb
            # any point of the source within the window must hold the sign
            if {$tb > $t0 && $ta < $t1 && ($va != $sign || $vb != $sign)} {
                set inside 0
            }
        }
        lappend result $inside
    }
    set result
} -result {1 1 1 1}

test wake-6.3 {the deck stops where the judgement ends} -body {
    set channel [open [file join $root benches wake.sp] r]
    set text [read $channel]
    close $channel
    regexp -line {^tran \S+ (\S+)u } $text -> stop
    expr {abs($stop * 1e-6 - $wake::stop) < 1e-12}
} -result 1

test wake-5.3 {a window that is not whole periods is refused} -body {
    wake::span 36.2e-6 40e-6
} -returnCodes error -match glob -result {*not a whole number of periods*}

cleanupTests
