# Trim code and phase as the filter benches print them

source [file join [file dirname [file normalize [info script]]] cases common.tcl]
source [file join $root benches common.tcl]

# A falling sweep of 6.5 degrees a code, put in place of the trim deck
proc falling_sweep {start} {
    set phases {}
    for {set code 0} {$code < 32} {incr code} {
        lappend phases [expr {$start - 6.5 * $code}]
    }
    return $phases
}

proc with_sweep {phases body} {
    rename bench::trim_phases saved_trim_phases
    proc bench::trim_phases {{after ""}} [list return $phases]
    set ::env(SIGNOFF_CORNER) tt
    set failed [catch {uplevel 1 $body} result]
    rename bench::trim_phases {}
    rename saved_trim_phases bench::trim_phases
    unset -nocomplain ::env(SIGNOFF_CORNER)
    if {$failed} {
        error $result
    }
    return $result
}

test trim_figures-1.1 {code and phase as name = value lines} -body {
    bench::trim_figures {code 23 crossed 1 phase 3.05}
} -output "trim_code = 23\ntrim_phase_deg = 3.05\n"

test trim_figures-1.2 {a negative phase keeps its sign} -body {
    bench::trim_figures {code 24 crossed 1 phase -3.63}
} -output "trim_code = 24\ntrim_phase_deg = -3.63\n"

# Code 6 sits at +2 degrees and code 7 at -4.5, so the figure must be code
# 6's phase and not its neighbour's
test trim_figures-2.1 {the phase printed is the picked code's} -body {
    with_sweep [falling_sweep 41.0] {
        bench::trim_figures [bench::trim_choice]
    }
} -output "trim_code = 6\ntrim_phase_deg = 2\n" -errorOutput "trim: code 6 at tt, +2.00 degrees\n"

test trim_figures-2.2 {the nearer code wins from the other side} -body {
    with_sweep [falling_sweep 43.5] {
        bench::trim_figures [bench::trim_choice]
    }
} -output "trim_code = 7\ntrim_phase_deg = -2\n" -errorOutput "trim: code 7 at tt, -2.00 degrees\n"

test trim_figures-3.1 {a choice without a phase fails} -body {
    bench::trim_figures {code 23 crossed 1}
} -returnCodes error -match glob -result {*phase*}

test trim_figures-3.2 {a phase that is not a number fails} -body {
    bench::trim_figures {code 23 crossed 1 phase abc}
} -returnCodes error -match glob -result {*expected floating-point number*}

test trim_figures-3.3 {a choice without a code fails} -body {
    bench::trim_figures {crossed 1 phase 1.0}
} -returnCodes error -match glob -result {*code*}

cleanupTests
