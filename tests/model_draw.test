# Node capacitance draws of the model sweep

source [file join [file dirname [file normalize [info script]]] cases common.tcl]
source [file join $root lib model.tcl]

# p and n from their differential and common parts
proc pair_lists {differential common} {
    set p {}
    set n {}
    foreach d $differential c $common {
        lappend p [expr {$d + $c}]
        lappend n [expr {$d - $c}]
    }
    return [list $p $n]
}

proc spread_values {spreads} {
    lmap name {differential common correlation correlation_pn} {dict get $spreads $name}
}

# Parts of 1e-4 and 2e-3 times {1 -1 1 -1} and {3 -1 1 -3}: spreads 1e-4
# and 2e-3 sqrt(5), correlation 8/sqrt(80)
set differential {1e-4 -1e-4 1e-4 -1e-4}
set common {6e-3 -2e-3 2e-3 -6e-3}
lassign [pair_lists $differential $common] p n

test model_draw-1.1 {spreads and correlations of a known pair} -body {
    spread_values [model::pair_spreads $p $n]
} -match near -result {{1e-4 4.472136e-3 0.894427 -0.999800} 1e-6}

test model_draw-1.2 {p and n in the other order turn the common part round} -body {
    spread_values [model::pair_spreads $n $p]
} -match near -result {{1e-4 4.472136e-3 -0.894427 -0.999800} 1e-6}

test model_draw-1.3 {p and n moving together read as a differential part} -body {
    lassign [pair_lists $common $differential] together opposite
    spread_values [model::pair_spreads $together $opposite]
} -match near -result {{4.472136e-3 1e-4 0.894427 0.999800} 1e-6}

test model_draw-1.4 {lists of unequal length fail} -body {
    model::pair_spreads $p [lrange $n 0 end-1]
} -returnCodes error -result {model::pair_spreads: 4 p deviations against 3 n deviations}

test model_draw-1.5 {one deviation is too few} -body {
    model::pair_spreads {0.01} {-0.01}
} -returnCodes error -match glob -result {*too few*}

test model_draw-1.6 {a deviation that is not a number fails} -body {
    model::pair_spreads {0.01 -0.02 0.5%} {-0.01 0.02 -0.005}
} -returnCodes error -match glob -result {*not a number*}

test model_draw-1.7 {no common spread fails} -body {
    model::pair_spreads {0.01 -0.02} {0.01 -0.02}
} -returnCodes error -match glob -result {*no differential or no common spread}

# Many draws read back through model::pair_spreads

proc draws {spreads count seed} {
    expr {srand($seed)}
    set p {}
    set n {}
    for {set draw 0} {$draw < $count} {incr draw} {
        lassign [model::pair_draw $spreads] a b
        lappend p $a
        lappend n $b
    }
    return [model::pair_spreads $p $n]
}

# Spreads of the ss_hot samples of 2026-12-22: differential 0.0135 %,
# common 0.534 %, parts correlated at 0.15, so p and n at -0.99875.
# Over 20000 draws a spread is within 2 % and the p-n correlation within
# 2e-4, about four sigma of each.
set samples {differential 1.35e-4 common 5.34e-3 correlation 0.15}

test model_draw-2.1 {drawn differential spread} -body {
    set drawn [draws $samples 20000 20261222]
    expr {[dict get $drawn differential] / 1.35e-4}
} -match near -result {1.0 0.02}

test model_draw-2.2 {drawn common spread} -body {
    set drawn [draws $samples 20000 20261222]
    expr {[dict get $drawn common] / 5.34e-3}
} -match near -result {1.0 0.02}

test model_draw-2.3 {drawn p and n correlate as the samples} -body {
    dict get [draws $samples 20000 20261222] correlation_pn
} -match near -result {-0.99875 2e-4}

test model_draw-2.4 {the parts' correlation keeps its sign} -body {
    set spreads {differential 1e-3 common 2e-3 correlation 0.5}
    set drawn [draws $spreads 20000 7]
    list [dict get $drawn correlation] [expr {[dict get $drawn differential] / 1e-3}] \
        [expr {[dict get $drawn common] / 2e-3}]
} -match near -result {{0.5 1.0 1.0} 0.03}

test model_draw-2.5 {a draw takes exactly two normal values} -body {
    expr {srand(11)}
    model::pair_draw $samples
    set after [expr {rand()}]
    expr {srand(11)}
    foreach step {1 2 3 4} {
        expr {rand()}
    }
    expr {$after == rand()}
} -result 1

test model_draw-2.6 {a missing spread fails} -body {
    model::pair_draw {differential 1e-4 correlation 0.1}
} -returnCodes error -result {model::pair_draw: no common spread}

test model_draw-2.7 {a correlation beyond one fails} -body {
    model::pair_draw {differential 1e-4 common 5e-3 correlation -1.2}
} -returnCodes error -match glob -result {*cannot be drawn}

test model_draw-2.8 {normal values of zero mean and unit spread} -body {
    expr {srand(3)}
    set sum 0.0
    set squares 0.0
    for {set draw 0} {$draw < 20000} {incr draw} {
        set value [model::gauss]
        set sum [expr {$sum + $value}]
        set squares [expr {$squares + $value * $value}]
    }
    list [expr {$sum / 20000}] [expr {sqrt($squares / 20000)}]
} -match near -result {{0.0 1.0} 0.03}

cleanupTests
