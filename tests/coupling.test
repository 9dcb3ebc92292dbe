# Uncancelled I-to-Q coupling from an extracted netlist, and the map's moments

source [file join [file dirname [file normalize [info script]]] cases common.tcl]
source [file join $root layout coupling.tcl]

set pair [coupling::read [file join $cases coupling_pair.spice]]

proc at_code {text code} {
    set circuit [coupling::parse $text pair]
    coupling::uncancelled $circuit [coupling::banks $circuit 1] $code 1
}

# Values

test femto-1.1 {suffixes} -body {
    list [coupling::femto 0.15458f] [coupling::femto 1.2p] [coupling::femto 3e-15] [coupling::femto 0] [coupling::femto 2.5F]
} -match near -result {{0.15458 1200.0 3.0 0.0 2.5} 1e-9}

test femto-1.2 {garbled} -body {
    coupling::femto 12x
} -returnCodes error -match glob -result {*not a capacitance*}

test femto-1.3 {word} -body {
    coupling::femto abc
} -returnCodes error -match glob -result {*not a capacitance*}

test mim-1.1 {one unit grows by the width bias} -body {
    list [coupling::mim {l=14 w=14} line] [coupling::mim {w=14 l=14 m=2} line] [coupling::mim {w=4 l=9} line]
} -match near -result {{400.445 800.89 75.945} 1e-9}

test mim-1.2 {no width} -body {
    coupling::mim {l=14} line
} -returnCodes error -match glob -result {*without w and l*}

test mim-1.3 {unknown parameter} -body {
    coupling::mim {w=14 l=14 area=3} line
} -returnCodes error -match glob -result {*unknown parameter*}

# Reduction

test reduce-1.1 {one floating net shares its charge} -body {
    set c [coupling::reduce {{a k 2} {k b 3} {k g 5}} {a b} {k}]
    dict get $c {a b}
} -match near -result {0.6 1e-12}

test reduce-1.2 {two floating nets in series} -body {
    set c [coupling::reduce {{a k1 4} {k1 k2 2} {k2 b 4}} {a b} {k1 k2}]
    list [dict get $c {a b}] [dict get $c {b a}]
} -match near -result {{1.0 1.0} 1e-12}

test reduce-1.3 {a floating net with no capacitance} -body {
    coupling::reduce {{a b 1}} {a b} {k}
} -returnCodes error -match glob -result {*no capacitance*}

# Uncancelled coupling on the fixture

test pair-1.1 {bank on: the direct capacitor alone, positive} -body {
    at_code $pair 1
} -match near -result {5.0 1e-6}

test pair-1.2 {bank off: the floating bank net adds I+ to Q-, negative} -body {
    at_code $pair 0
} -match near -result {-8.954570 1e-5}

test pair-1.3 {Q+ to I- counts against} -body {
    at_code [string map {"C1 ioutp qoutp" "C1 ioutn qoutp"} $pair] 1
} -match near -result {-5.0 1e-6}

test pair-1.4 {a code beyond the bits} -body {
    at_code $pair 2
} -returnCodes error -match glob -result {*not one of 1 bits*}

test worst-1.1 {largest magnitude in either order} -body {
    list [coupling::worst {3.0 -8.0}] [coupling::worst {-8.0 3.0}] [coupling::worst {8.0 -3.0}]
} -match near -result {{8.0 8.0 8.0} 1e-12}

test worst-1.2 {nothing to judge} -body {
    coupling::worst {}
} -returnCodes error -match glob -result {*no values*}

# Garbled or missing input

test input-1.1 {missing file} -body {
    coupling::read [file join $cases no_such_netlist.spice]
} -returnCodes error -match glob -result {*cannot read*}

test input-1.2 {garbled capacitance} -body {
    at_code [string map {"C2 bip qoutn 30f" "C2 bip qoutn 30q"} $pair] 0
} -returnCodes error -match glob -result {*not a capacitance*}

test input-1.3 {capacitor with an extra word} -body {
    at_code [string map {"C2 bip qoutn 30f" "C2 bip qoutn 30f m=2"} $pair] 0
} -returnCodes error -match glob -result {*unread capacitor*}

test input-1.4 {no such cell} -body {
    coupling::parse $pair complex_section
} -returnCodes error -match glob -result {*no .subckt complex_section*}

test input-1.5 {a switch beyond the bits} -body {
    at_code [string map {"XS4 bqn b0" "XS4 bqn b9"} $pair] 0
} -returnCodes error -match glob -result {*beyond 1 bits*}

test input-1.6 {a switch that does not reach vss} -body {
    at_code [string map {"XS3 bqp b0 vss" "XS3 bqp b0 bqn"} $pair] 0
} -returnCodes error -match glob -result {*join one net to vss*}

test input-1.7 {a bank net on two outputs} -body {
    at_code [string map {"XC6 vss vss" "XC6 qoutn bqp"} $pair] 0
} -returnCodes error -match glob -result {*touches qoutn, qoutp*}

test input-1.8 {a bank net on no output} -body {
    at_code [string map {"XC2 ioutn bin" "XC2 ioutn vss"} $pair] 0
} -returnCodes error -match glob -result {*touches no output*}

test input-1.9 {an output without its switch} -body {
    at_code [regsub {XS2 [^\n]*\n} $pair ""] 0
} -returnCodes error -match glob -result {*ioutn has no bank net on b0*}

test input-1.10 {the command fails on the fixture, which has one bit of five} -body {
    catch {exec [info nameofexecutable] [file join $root layout coupling.tcl] -cell pair \
        [file join $cases coupling_pair.spice] 2>@1} output
    set output
} -match glob -result {*has no bank net on b1*}

test input-1.11 {the command fails on a missing netlist} -body {
    list [catch {exec [info nameofexecutable] [file join $root layout coupling.tcl] \
        [file join $cases no_such_netlist.spice] 2>@1} output] $output
} -match glob -result {1 *cannot read*}

# Moments from a small map: the top row comes first

test moments-1.1 {first and second moments about the centre} -setup {
    set saved $cap_array::map
    set cap_array::map {
        Aa.B
        .CD.
    }
} -body {
    set moments [coupling::moments]
    concat [dict get $moments ioutp] [dict get $moments qoutn]
} -cleanup {
    set cap_array::map $saved
} -match near -result {{-1.0 0.5 1.25 0.25 -0.5 0.5 -0.5 0.25 0.25 -0.25} 1e-12}

test moments-1.2 {a node missing from the map} -setup {
    set saved $cap_array::map
    set cap_array::map {
        A..B
        .C..
    }
} -body {
    coupling::moments
} -cleanup {
    set cap_array::map $saved
} -returnCodes error -match glob -result {*no unit of qoutn*}

cleanupTests
