# Output load of the filter benches

source [file join [file dirname [file normalize [info script]]] cases common.tcl]
source [file join $root benches common.tcl]

proc with_load {value body} {
    if {$value eq "unset"} {
        unset -nocomplain ::env(SIGNOFF_CLOAD)
    } else {
        set ::env(SIGNOFF_CLOAD) $value
    }
    set failed [catch {uplevel 1 $body} result]
    unset -nocomplain ::env(SIGNOFF_CLOAD)
    if {$failed} {
        error $result
    }
    return $result
}

test load-default {without a row's cload each output carries the next stage's 1 pF} -body {
    with_load unset { bench::load }
} -result 1p

test load-row {a row's cload is taken as it is} -body {
    with_load 2p { bench::load }
} -result 2p

test load-fraction {a fractional load in pF is taken} -body {
    with_load 2.5p { bench::load }
} -result 2.5p

test load-lines {the filter's four outputs all carry the load} -body {
    with_load 2p { regexp -all -line {^CL[IQ][PN] \S+ 0 2p$} [bench::under_test] }
} -result 4

test load-unloaded {the output impedance bench leaves the outputs bare} -body {
    set bench::unloaded 1
    set text [with_load 2p { bench::under_test }]
    set bench::unloaded 0
    list [regexp -line {^CL} $text] [regexp -line {^XF .* invif$} $text]
} -result {0 1}

test load-no-unit {a load without its unit fails} -body {
    with_load 2 { bench::load }
} -returnCodes error -match glob -result {*not a capacitance*}

test load-garbled {a garbled load fails} -body {
    with_load 2pF { bench::load }
} -returnCodes error -match glob -result {*not a capacitance*}

test load-zero {a zero load fails} -body {
    with_load 0p { bench::load }
} -returnCodes error -match glob -result {*not a capacitance*}

cleanupTests
