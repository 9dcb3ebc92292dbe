# Merged finger groups restated as the schematic draws them

source [file join [file dirname [file normalize [info script]]] cases common.tcl]
source [file join $root layout fingers.tcl]

proc field {line name} {
    foreach word [split $line] {
        if {[regexp -nocase "^$name=(\\S+)$" $word -> value]} {
            return $value
        }
    }
    return "none"
}

set pair {X2 ioutn qoutn a_1_2# vss sky130_fd_pr__nfet_01v8 ad=2.9 pd=20.29 as=1.45 ps=10.29 w=20 l=0.5 M=16}

test sixteen-fingers {w, nf and the junctions follow the finger count} -body {
    set line [fingers::restate $pair]
    list [field $line w] [field $line nf] [field $line ad] [field $line as] [field $line pd] [field $line ps] [field $line l] [field $line M]
} -result {320 16 46.4 23.2 324.64 164.64 0.5 none}

test pfet-lower-case {a pfet with a lower-case m is restated too} -body {
    set line [fingers::restate {X7 outp vbp fp vdd sky130_fd_pr__pfet_01v8 ad=1.45 pd=10.29 as=1.45 ps=10.29 w=10 l=0.5 m=4}]
    list [field $line w] [field $line nf]
} -result {40 4}

test single-device {a device without a multiplier is left alone} -body {
    set line {X6 n1 b1 vss vss sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.15}
    expr {[fingers::restate $line] eq $line}
} -result 1

test capacitor-untouched {a MIM unit is not a transistor} -body {
    set line {X3 qoutn vss sky130_fd_pr__cap_mim_m3_1 l=14 w=14 M=2}
    expr {[fingers::restate $line] eq $line}
} -result 1

test bad-multiplier {a multiplier that is not a count fails} -body {
    fingers::restate {X2 d g s b sky130_fd_pr__nfet_01v8 w=20 l=0.5 M=two}
} -returnCodes error -match glob -result {*bad multiplier*}

test bad-width {a width that is not a number fails} -body {
    fingers::restate {X2 d g s b sky130_fd_pr__nfet_01v8 w=wide l=0.5 M=2}
} -returnCodes error -match glob -result {*w is not a number*}

set schematic {.subckt cell a b c
X1 a b c c sky130_fd_pr__nfet_01v8 W=40 L=0.5 nf=2
.ends}
set extracted {* from Magic
.subckt cell c a
+ b
X0 a b c# c sky130_fd_pr__nfet_01v8 ad=1 pd=2 as=1 ps=2 w=20 l=0.5 M=2
C0 c# c 1e-15
.ends}

test port-order {ports come in the schematic's order, with the body restated} -body {
    set text [fingers::convert $extracted $schematic cell]
    list [lindex [split $text \n] 1] [field [lindex [split $text \n] 2] w]
} -result {{.subckt cell a b c} 40}

test hash-names {Magic's '#' in net names is replaced} -body {
    string first "#" [fingers::convert $extracted $schematic cell]
} -result -1

test missing-port {a port missing from the layout fails} -body {
    fingers::convert [string map {"+ b" ""} $extracted] $schematic cell
} -returnCodes error -match glob -result {*ports differ*}

test missing-cell {an extraction without the cell fails} -body {
    fingers::convert $extracted $schematic other
} -returnCodes error -match glob -result {*no .subckt other*}

cleanupTests
