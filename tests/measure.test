# Scalar figures, complex helpers, image rejection and passband edges

source [file join [file dirname [file normalize [info script]]] cases common.tcl]
source [file join $root lib measure.tcl]

proc polar {magnitude degrees} {
    set radians [expr {$degrees * acos(-1.0) / 180.0}]
    list [expr {$magnitude * cos($radians)}] [expr {$magnitude * sin($radians)}]
}

# Decibels

test db-1.1 {known ratios} -body {
    list [measure::db 10] [measure::db 0.5] [measure::db 1]
} -match near -result {{20.0 -6.020599913 0.0} 1e-9}

test db-1.2 {zero} -body {
    measure::db 0
} -returnCodes error -match glob -result {*must be positive*}

test db-1.3 {negative} -body {
    measure::db -2
} -returnCodes error -match glob -result {*must be positive*}

test db-1.4 {empty} -body {
    measure::db ""
} -returnCodes error -match glob -result {*x is missing}

test db-1.5 {non-numeric} -body {
    measure::db abc
} -returnCodes error -match glob -result {*not a number*abc*}

test db-1.6 {nan and inf} -body {
    list [catch {measure::db nan} first] $first [catch {measure::db inf} second] $second
} -match glob -result {1 {*not finite*} 1 {*not finite*}}

# Complex helpers

test complex-1.1 {magnitude and phase} -body {
    list [measure::cmag {3 4}] [measure::cphase_deg {0 1}] [measure::cphase_deg {-1 0}]\
            [measure::cphase_deg {1 -1}]
} -match near -result {{5.0 90.0 180.0 -45.0} 1e-12}

test complex-1.2 {phase of zero} -body {
    measure::cphase_deg {0 0}
} -returnCodes error -match glob -result {*phase of zero*}

test complex-1.3 {arithmetic} -body {
    concat [measure::cmul {1 2} {3 4}] [measure::cdiv {-5 10} {3 4}]\
            [measure::cadd {1 2} {3 -4}] [measure::csub {1 2} {3 -4}]
} -match near -result {{-5.0 10.0 1.0 2.0 4.0 -2.0 -2.0 6.0} 1e-12}

test complex-1.4 {tiny divisor} -body {
    measure::cdiv {1e-300 0} {1e-300 1e-300}
} -match near -result {{0.5 -0.5} 1e-12}

test complex-1.5 {division by zero} -body {
    measure::cdiv {1 0} {0 0}
} -returnCodes error -match glob -result {*division by zero*}

test complex-1.6 {not a pair} -body {
    measure::cmag {1 2 3}
} -returnCodes error -match glob -result {*not a complex pair*}

test complex-1.7 {non-numeric part} -body {
    measure::cmul {1 x} {1 0}
} -returnCodes error -match glob -result {*imaginary part is not a number*}

# Image rejection

test irr-1.1 {40 dB rejection} -body {
    measure::irr_db [polar 1.0 0.0] [polar 0.01 30.0]
} -match near -result {40.0 1e-9}

test irr-1.2 {swapped drive reads negative} -body {
    measure::irr_db [polar 0.01 30.0] [polar 1.0 0.0]
} -match near -result {-40.0 1e-9}

test irr-1.3 {phase of either term does not matter} -body {
    measure::irr_db [polar 3.0 -120.0] [polar 0.03 77.0]
} -match near -result {40.0 1e-9}

test irr-1.4 {zero image response} -body {
    measure::irr_db {1 0} {0 0}
} -returnCodes error -match glob -result {*negative-sequence response is zero*}

test irr-1.5 {zero wanted response} -body {
    measure::irr_db {0 0} {1 0}
} -returnCodes error -match glob -result {*positive-sequence response is zero*}

# Build I and Q responses with given rejections in dB
proc irr_set {irr_i irr_q} {
    set pos_i {}
    set neg_i {}
    set pos_q {}
    set neg_q {}
    set angle 10.0
    foreach i $irr_i q $irr_q {
        lappend pos_i [polar 0.8 $angle]
        lappend neg_i [polar [expr {0.8 * 10.0 ** (-$i / 20.0)}] [expr {-2.0 * $angle}]]
        lappend pos_q [polar 0.8 [expr {$angle - 90.0}]]
        lappend neg_q [polar [expr {0.8 * 10.0 ** (-$q / 20.0)}] [expr {$angle + 45.0}]]
        set angle [expr {$angle + 25.0}]
    }
    list $pos_i $neg_i $pos_q $neg_q
}

set irr_freqs {1.0e6 1.5e6 2.0e6 2.5e6 3.0e6}

test irr-2.1 {least I rejection at the start of the window} -body {
    measure::irr_min_db $irr_freqs {*}[irr_set {10 38 45 50 12} {9 47 46 48 11}] 1.5e6 2.5e6
} -match near -result {38.0 1e-9}

test irr-2.2 {least I rejection at the end of the window} -body {
    measure::irr_min_db $irr_freqs {*}[irr_set {10 50 45 38 12} {9 47 46 48 11}] 1.5e6 2.5e6
} -match near -result {38.0 1e-9}

test irr-2.3 {Q output worse than I} -body {
    measure::irr_min_db $irr_freqs {*}[irr_set {10 50 45 48 12} {9 47 35 48 11}] 1.5e6 2.5e6
} -match near -result {35.0 1e-9}

test irr-2.4 {negative rejection in the window} -body {
    measure::irr_min_db $irr_freqs {*}[irr_set {10 50 -6 48 12} {9 47 35 48 11}] 1.5e6 2.5e6
} -match near -result {-6.0 1e-9}

test irr-2.5 {window with no points} -body {
    measure::irr_min_db $irr_freqs {*}[irr_set {10 50 45 48 12} {9 47 35 48 11}] 1.6e6 1.9e6
} -returnCodes error -match glob -result {*no frequency point*}

test irr-2.6 {lists of different lengths} -body {
    lassign [irr_set {10 50 45 48 12} {9 47 35 48 11}] pos_i neg_i pos_q neg_q
    measure::irr_min_db $irr_freqs $pos_i $neg_i [lrange $pos_q 0 3] $neg_q 1.5e6 2.5e6
} -returnCodes error -match glob -result {*posQ has 4 points, expected 5}

# Both sequences' rows as one response

test sequence-1.1 {rows of either sequence land in their phasors} -body {
    set response [measure::sequence_response {{1.5e6 1 2 3 4} {2e6 5 6 7 8}} {{1.5e6 -1 -2 -3 -4} {2e6 -5 -6 -7 -8}}]
    lmap name {freqs posI posQ negI negQ} {dict get $response $name}
} -result {{1500000.0 2000000.0} {{1.0 2.0} {5.0 6.0}} {{3.0 4.0} {7.0 8.0}} {{-1.0 -2.0} {-5.0 -6.0}} {{-3.0 -4.0} {-7.0 -8.0}}}

test sequence-1.2 {a sequence with a point more fails} -body {
    measure::sequence_response {{1.5e6 1 2 3 4} {2e6 5 6 7 8}} {{1.5e6 -1 -2 -3 -4}}
} -returnCodes error -match glob -result {*2 points with the positive sequence, 1 with the negative}

test sequence-1.3 {rows at different frequencies fail} -body {
    measure::sequence_response {{1.5e6 1 2 3 4}} {{1.6e6 -1 -2 -3 -4}}
} -returnCodes error -match glob -result {*row 0 is at 1500000.0 Hz with the positive sequence, 1600000.0 Hz with the negative}

test sequence-1.4 {a short row fails} -body {
    measure::sequence_response {{1.5e6 1 2 3 4}} {{1.5e6 -1 -2 -3}}
} -returnCodes error -match glob -result {*row 0 has 4 values, expected 5}

test sequence-1.5 {a garbled value fails} -body {
    measure::sequence_response {{1.5e6 1 2 x 4}} {{1.5e6 -1 -2 -3 -4}}
} -returnCodes error -match glob -result {*positive row 0*not a number*}

# Passband edges

# Three first-order complex sections centred at fc with pole spread fp
proc three_section {freqs fc fp {gain 1.0}} {
    lmap f $freqs {
        set x [expr {($f - $fc) / $fp}]
        expr {$gain / (1.0 + $x * $x) ** 1.5}
    }
}

proc grid {start step count} {
    set freqs {}
    for {set i 0} {$i < $count} {incr i} {
        lappend freqs [expr {$start + $step * $i}]
    }
    return $freqs
}

set spread [expr {0.98e6 * sqrt(2.0 ** (1.0 / 3.0) - 1.0)}]
set band_freqs [grid 0.5e6 1.0e4 301]
set band_mags [three_section $band_freqs 2.0e6 0.98e6 3.0]

test edges-1.1 {three-section bandpass edges} -body {
    measure::edges_3db $band_freqs $band_mags
} -match near -result [list [list [expr {2.0e6 - $spread}] [expr {2.0e6 + $spread}]] 50.0]

test edges-1.2 {edges sit near 1.5 and 2.5 MHz} -body {
    measure::edges_3db $band_freqs $band_mags
} -match near -result {{1.5e6 2.5e6} 2.0e3}

test edges-1.3 {midpoint at 2 MHz within 0.1 percent} -body {
    measure::fc_mid $band_freqs $band_mags
} -match near -result {2.0e6 2.0e3}

test edges-1.4 {off-grid centre on a non-uniform grid} -body {
    set freqs {}
    set f 0.3e6
    while {$f < 4.0e6} {
        lappend freqs $f
        set f [expr {$f * 1.004}]
    }
    measure::edges_3db $freqs [three_section $freqs 2.137e6 0.98e6]
} -match near -result [list [list [expr {2.137e6 - $spread}] [expr {2.137e6 + $spread}]] 50.0]

# Triangle peaking at 2 MHz, falling 1 per MHz below and 5 per MHz above. It is
# linear between grid points, so the interpolated edges are exact.
proc triangle {freqs} {
    lmap f $freqs {
        if {$f <= 2.0e6} {
            expr {max(0.0, 1.0 - (2.0e6 - $f) / 1.0e6)}
        } else {
            expr {max(0.0, 1.0 - ($f - 2.0e6) / 0.2e6)}
        }
    }
}

test edges-2.1 {asymmetric response keeps lower and upper apart} -body {
    set freqs [grid 0.5e6 2.5e4 121]
    measure::edges_3db $freqs [triangle $freqs]
} -match near -result [list [list [expr {2.0e6 - 1.0e6 * (1.0 - sqrt(0.5))}]\
        [expr {2.0e6 + 0.2e6 * (1.0 - sqrt(0.5))}]] 1e-3]

test edges-2.2 {asymmetric midpoint} -body {
    set freqs [grid 0.5e6 2.5e4 121]
    measure::fc_mid $freqs [triangle $freqs]
} -match near -result [list [expr {2.0e6 - 0.4e6 * (1.0 - sqrt(0.5))}] 1e-3]

test edges-3.1 {peak at the top of the sweep} -body {
    set freqs [grid 0.5e6 1.0e4 151]
    measure::edges_3db $freqs [three_section $freqs 2.0e6 0.98e6]
} -returnCodes error -match glob -result {*upper -3 dB edge is not inside the sweep}

test edges-3.2 {response never 3 dB down on the low side} -body {
    set freqs [grid 1.8e6 1.0e4 151]
    measure::edges_3db $freqs [three_section $freqs 2.0e6 0.98e6]
} -returnCodes error -match glob -result {*lower -3 dB edge is not inside the sweep}

test edges-3.3 {peak at the bottom of the sweep} -body {
    set freqs [grid 2.0e6 1.0e4 151]
    measure::edges_3db $freqs [three_section $freqs 2.0e6 0.98e6]
} -returnCodes error -match glob -result {*lower -3 dB edge is not inside the sweep}

test edges-3.4 {descending frequencies} -body {
    measure::edges_3db [lreverse $band_freqs] [lreverse $band_mags]
} -returnCodes error -match glob -result {*freqs is not strictly ascending*}

test edges-3.5 {repeated frequency} -body {
    measure::edges_3db {1e6 2e6 2e6 3e6} {0.1 1.0 1.0 0.1}
} -returnCodes error -match glob -result {*freqs is not strictly ascending*}

test edges-3.6 {lists of different lengths} -body {
    measure::edges_3db $band_freqs [lrange $band_mags 1 end]
} -returnCodes error -match glob -result {*mags has 300 points, expected 301}

test edges-3.7 {garbled magnitude} -body {
    measure::edges_3db {1e6 2e6 3e6} {0.1 x 0.1}
} -returnCodes error -match glob -result {*mags\[1\] is not a number*}

# Errors against nominal and trim reach

test error-1.1 {centre 5 percent low reads +5} -body {
    measure::error_pct 1.90e6 2.0e6
} -match near -result {5.0 1e-9}

test error-1.2 {centre 5 percent high reads +5} -body {
    measure::error_pct 2.10e6 2.0e6
} -match near -result {5.0 1e-9}

test error-1.3 {zero nominal} -body {
    measure::error_pct 1.0 0.0
} -returnCodes error -match glob -result {*nominal is zero*}

test reach-1.1 {target inside, nearer the low end} -body {
    measure::reach_pct 2.6e6 1.6e6 2.0e6
} -match near -result {20.0 1e-9}

test reach-1.2 {target inside, nearer the high end} -body {
    measure::reach_pct 2.6e6 1.6e6 2.5e6
} -match near -result {4.0 1e-9}

test reach-1.3 {target above the range} -body {
    measure::reach_pct 1.9e6 1.2e6 2.0e6
} -match near -result {-5.0 1e-9}

test reach-1.4 {target below the range} -body {
    measure::reach_pct 2.8e6 2.2e6 2.0e6
} -match near -result {-10.0 1e-9}

test reach-1.5 {sweep the wrong way round} -body {
    measure::reach_pct 1.6e6 2.6e6 2.0e6
} -returnCodes error -match glob -result {*wrong way round*}

test reach-1.6 {no spread over the sweep} -body {
    measure::reach_pct 2.0e6 2.0e6 2.0e6
} -returnCodes error -match glob -result {*wrong way round*}

test abs-1.1 {model below transistors} -body {
    measure::abs_error_db 33.0 37.0
} -match near -result {4.0 1e-12}

test abs-1.2 {model above transistors} -body {
    measure::abs_error_db 37.0 33.0
} -match near -result {4.0 1e-12}

test abs-1.3 {missing value} -body {
    measure::abs_error_db 37.0 {}
} -returnCodes error -match glob -result {*b is missing}

# Third-order intermodulation

test im3-1.1 {lower product worse} -body {
    measure::im3_dbc 1.0 1.0 0.01 0.001
} -match near -result {-40.0 1e-9}

test im3-1.2 {upper product worse} -body {
    measure::im3_dbc 1.0 1.0 0.001 0.01
} -match near -result {-40.0 1e-9}

test im3-1.3 {each product against its own tone} -body {
    list [measure::im3_dbc 2.0 0.5 0.002 0.005] [measure::im3_dbc 0.5 2.0 0.05 0.002]
} -match near -result {{-40.0 -20.0} 1e-9}

test im3-1.4 {zero tone} -body {
    measure::im3_dbc 0.0 1.0 0.01 0.01
} -returnCodes error -match glob -result {*tone amplitude a1 must be positive*}

test im3-1.5 {zero product} -body {
    measure::im3_dbc 1.0 1.0 0.01 0.0
} -returnCodes error -match glob -result {*product amplitude a_hi must be positive*}

test im3-1.6 {nan product} -body {
    measure::im3_dbc 1.0 1.0 NaN 0.01
} -returnCodes error -match glob -result {*a_lo is not finite*}

cleanupTests
