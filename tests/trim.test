# Trim code selection

source [file join [file dirname [file normalize [info script]]] cases common.tcl]
source [file join $root trim trim.tcl]

proc sweep {start step {count 32}} {
    set phases {}
    for {set code 0} {$code < $count} {incr code} {
        lappend phases [expr {$start + $step * $code}]
    }
    return $phases
}

proc wrap {degrees} {
    set wrapped [expr {fmod($degrees, 360.0)}]
    if {$wrapped > 180.0} {
        set wrapped [expr {$wrapped - 360.0}]
    } elseif {$wrapped <= -180.0} {
        set wrapped [expr {$wrapped + 360.0}]
    }
    return $wrapped
}

proc wrap_all {phases} {
    lmap phase $phases {wrap $phase}
}

# Monotonic sweeps

test trim-1.1 {falling sweep crossing zero mid-way} -body {
    trim::pick [sweep 61.0 -4.0]
} -result 15

test trim-1.2 {rising sweep crossing zero mid-way} -body {
    trim::pick [sweep -50.0 3.3]
} -result 15

test trim-1.3 {phase exactly zero at code 0 counts as a crossing} -body {
    trim::pick [sweep 0.0 2.0]
} -result 0

test trim-1.4 {phase exactly zero at code 31 counts as a crossing} -body {
    trim::pick [sweep -62.0 2.0]
} -result 31

# Wrapped sweeps

# The true sweep runs from 113.5 down to -357.7 degrees. The simulator reports
# code 31 as +2.3, which looks nearest zero until the sweep is unwrapped and
# code 7 (+7.1) wins.
test trim-2.1 {nearest code only found after unwrapping} -body {
    set wrapped [wrap_all [sweep 113.5 -15.2]]
    list {*}[lrange $wrapped 19 20] [lindex $wrapped 31] [trim::pick $wrapped]
} -match near -result {{-175.3 169.5 2.3 7} 1e-9}

test trim-2.2 {unwrap restores the true sweep} -body {
    trim::unwrap [wrap_all [sweep 113.5 -15.2]]
} -match near -result [list [sweep 113.5 -15.2] 1e-9]

test trim-2.3 {unwrap of a rising sweep past +180} -body {
    trim::unwrap [wrap_all [sweep -150.0 12.5]]
} -match near -result [list [sweep -150.0 12.5] 1e-9]

test trim-2.4 {sweep wrapping at the code 31 end picks the mid code} -body {
    trim::pick [wrap_all [sweep 170.0 -11.5]]
} -result 15

test trim-2.5 {code 0 beyond +180 is taken a turn up and still crosses} -body {
    set choice [trim::choose [wrap_all [sweep 200.0 -9.0]]]
    list [dict get $choice code] [dict get $choice crossed] [dict get $choice phase]
} -match near -result {{22 1 2.0} 1e-9}

test trim-2.6 {far end wrapped near zero does not beat a crossing} -body {
    dict get [trim::choose [wrap_all [sweep 113.5 -15.2]]] crossed
} -result 1

# Sweeps that do not cross: the code nearest zero, flagged

test trim-3.1 {all phases above zero on a rising sweep picks code 0} -body {
    set choice [trim::choose [sweep 10.0 2.0]]
    list [dict get $choice code] [dict get $choice crossed] [trim::pick [sweep 10.0 2.0]]
} -result {0 0 0}

test trim-3.2 {all phases below zero on a falling sweep picks code 0} -body {
    set choice [trim::choose [sweep -1.0 -5.0]]
    list [dict get $choice code] [dict get $choice crossed]
} -result {0 0}

test trim-3.2a {all phases above zero on a falling sweep picks code 31} -body {
    set choice [trim::choose [sweep 70.0 -2.0]]
    list [dict get $choice code] [dict get $choice crossed] [dict get $choice phase]
} -match near -result {{31 0 8.0} 1e-9}

test trim-3.2b {all phases below zero on a rising sweep picks code 31} -body {
    set choice [trim::choose [sweep -70.0 2.0]]
    list [dict get $choice code] [dict get $choice crossed]
} -result {31 0}

test trim-3.2c {a sweep wholly beyond +180 is taken on the turn nearest zero} -body {
    set choice [trim::choose [wrap_all [sweep 250.0 -7.0]]]
    list [dict get $choice code] [dict get $choice crossed] [dict get $choice phase]
} -match near -result {{31 0 33.0} 1e-9}

test trim-3.3 {31 phases} -body {
    trim::pick [sweep 61.0 -4.0 31]
} -returnCodes error -match glob -result {*expected 32 phases*got 31}

test trim-3.4 {33 phases} -body {
    trim::pick [sweep 61.0 -4.0 33]
} -returnCodes error -match glob -result {*expected 32 phases*got 33}

test trim-3.5 {empty element} -body {
    trim::pick [lreplace [sweep 61.0 -4.0] 5 5 {}]
} -returnCodes error -match glob -result {*code 5 is missing*}

test trim-3.6 {non-numeric element} -body {
    trim::pick [lreplace [sweep 61.0 -4.0] 7 7 abc]
} -returnCodes error -match glob -result {*code 7 is not a number*abc*}

test trim-3.7 {nan element} -body {
    trim::pick [lreplace [sweep 61.0 -4.0] 9 9 nan]
} -returnCodes error -match glob -result {*code 9 is not finite*nan*}

test trim-3.8 {inf element} -body {
    trim::pick [lreplace [sweep 61.0 -4.0] 30 30 -inf]
} -returnCodes error -match glob -result {*code 30 is not finite*}

test trim-3.9 {not a list} -body {
    trim::pick "1 2 \{3"
} -returnCodes error -match glob -result {*not a valid list*}

# Nearest code and ties

test trim-4.1 {lower code nearer} -body {
    trim::pick [sweep 31.0 -3.0]
} -result 10

test trim-4.2 {higher code nearer} -body {
    trim::pick [sweep 32.0 -3.0]
} -result 11

test trim-4.3 {equal distance picks the lower code} -body {
    list [lrange [sweep 31.5 -3.0] 10 11] [trim::pick [sweep 31.5 -3.0]]
} -result {{1.5 -1.5} 10}

test trim-4.4 {equal distance on a rising sweep picks the lower code} -body {
    trim::pick [sweep -31.5 3.0]
} -result 10

cleanupTests
