# Frequency trim code selection from a phase sweep at 2 MHz

namespace eval trim {
    variable codes 32
}

# Input checks

proc trim::degrees {value position} {
    if {$value eq ""} {
        error "trim: phase for code $position is missing"
    }
    if {![string is double -strict $value]} {
        error "trim: phase for code $position is not a number: \"$value\""
    }
    if {[catch {expr {double($value)}} number]
            || $number > 1.7976931348623157e308
            || $number < -1.7976931348623157e308} {
        error "trim: phase for code $position is not finite: \"$value\""
    }
    return $number
}

# Phase unwrap along the code sweep

# The first value is kept as given and each later one is moved by whole
# turns to within 180 degrees of its predecessor; a step of exactly half a
# turn is taken as +180.
proc trim::unwrap {degrees_list} {
    if {[catch {llength $degrees_list} count]} {
        error "trim::unwrap: phases are not a valid list"
    }
    if {$count == 0} {
        error "trim::unwrap: no phases given"
    }

    set result {}
    set position 0
    foreach value $degrees_list {
        set phase [degrees $value $position]
        if {$position > 0} {
            set turns [expr {ceil(($phase - $previous - 180.0) / 360.0)}]
            set phase [expr {$phase - 360.0 * $turns}]
        }
        lappend result $phase
        set previous $phase
        incr position
    }
    return $result
}

# Code nearest zero phase

# The sweep is unwrapped along the codes, but its turn is not known: code 0
# may lie beyond +180 degrees at a fast corner, and the far end near -360 at
# a slow one, where a wrapped phase of a few degrees is no centre. We try the
# sweep one turn either way and keep the turn on which it crosses zero, or,
# where none does, the turn that brings it nearest zero.
proc trim::choose {phases} {
    variable codes

    if {[catch {llength $phases} count]} {
        error "trim::choose: phases are not a valid list"
    }
    if {$count != $codes} {
        error "trim::choose: expected $codes phases, one per trim code, got $count"
    }

    set unwrapped [unwrap $phases]
    set best ""
    foreach turn {0 1 -1} {
        set shifted [lmap phase $unwrapped {expr {$phase + 360.0 * $turn}}]
        set lowest [tcl::mathfunc::min {*}$shifted]
        set highest [tcl::mathfunc::max {*}$shifted]
        set crosses [expr {$lowest <= 0.0 && $highest >= 0.0}]

        # Ties go to the lower code because only a strictly nearer value replaces it
        set code 0
        set distance [expr {abs([lindex $shifted 0])}]
        for {set candidate 1} {$candidate < $codes} {incr candidate} {
            if {abs([lindex $shifted $candidate]) < $distance} {
                set code $candidate
                set distance [expr {abs([lindex $shifted $candidate])}]
            }
        }

        if {$best eq ""
                || ($crosses && ![dict get $best crossed])
                || ($crosses == [dict get $best crossed] && $distance < abs([dict get $best phase]))} {
            set best [dict create code $code crossed $crosses phase [lindex $shifted $code]]
        }
    }
    return $best
}

proc trim::pick {phases} {
    return [dict get [choose $phases] code]
}
