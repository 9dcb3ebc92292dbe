# Per-finger extraction regrouped into the schematic's finger groups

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

proc device {text name} {
    foreach line [split $text \n] {
        if {[lindex $line 0] eq $name} {
            return $line
        }
    }
    return "none"
}

proc devices {text} {
    llength [lsearch -all -regexp [split $text \n] {^X}]
}

# Junction area and perimeter per net, read from the transistor lines alone
proc junctions {text} {
    set sums [dict create]
    foreach line [split $text \n] {
        if {![regexp {^X\S*\s+(\S+)\s+\S+\s+(\S+)\s+\S+\s+sky130_fd_pr__[np]fet} $line -> drain source]} {
            continue
        }
        dict lappend sums $drain [field $line ad] [field $line pd]
        dict lappend sums $source [field $line as] [field $line ps]
    }
    set result {}
    foreach net [lsort [dict keys $sums]] {
        set area 0
        set perimeter 0
        foreach {a p} [dict get $sums $net] {
            set area [expr {$area + $a}]
            set perimeter [expr {$perimeter + $p}]
        }
        lappend result $net [format %.4g $area] [format %.4g $perimeter]
    }
    return $result
}

set unequal [fingers::read [file join $cases fingers_unequal.spice]]
set pair_schematic ".subckt pair out in g b vdd vss\n.ends"

# the fixture's nets as written, then regrouped
test fixture-sums {the fixture's own per-net sums, finger by finger} -body {
    junctions $unequal
} -result {a_1_2# 1.74 13.74 a_5_6# 0.87 6.58 a_7_8# 0.145 1.58 out 2.9 22.32 vss 0.145 1.58}

test unequal-per-net {each net keeps its own junction area and perimeter} -body {
    junctions [fingers::convert $unequal $pair_schematic pair]
} -result {a_1_2h 1.74 13.74 a_5_6h 0.87 6.58 a_7_8h 0.145 1.58 out 2.9 22.32 vss 0.145 1.58}

test unequal-n-group {four n fingers, two turned round, become one device} -body {
    set line [device [fingers::convert $unequal $pair_schematic pair] X0]
    list [lrange $line 1 4] [field $line ad] [field $line pd] [field $line as] [field $line ps] \
        [field $line w] [field $line l] [field $line nf]
} -result {{out g a_1_2h vss} 1.16 9.16 1.74 13.74 8 0.5 4}

test unequal-p-group {two p fingers with an unshared drain at each end} -body {
    set line [device [fingers::convert $unequal $pair_schematic pair] X7]
    list [lrange $line 1 4] [field $line ad] [field $line pd] [field $line as] [field $line ps] \
        [field $line w] [field $line nf]
} -result {{out in a_5_6h vdd} 1.74 13.16 0.87 6.58 6 2}

test unequal-count {the fingers' lines are gone, the other devices stay} -body {
    set text [fingers::convert $unequal $pair_schematic pair]
    list [devices $text] [device $text X1] [device $text X8] \
        [device $text X5] [device $text X9] [device $text C1]
} -result {6 none none {X5 out a_7_8h sky130_fd_pr__cap_mim_m3_1 l=14 w=14} {X9 a_5_6h vdd vss sky130_fd_pr__res_high_po_0p69 l=25} {C1 a_1_2h out 0.25f}}

# A turned-round finger first makes the group's drain the other net
test turned-round-first {the sums follow the nets in either finger order} -body {
    set lines [split $unequal \n]
    set first [lsearch $lines {X0 *}]
    set last [lsearch $lines {X3 *}]
    set reversed [concat [lrange $lines 0 [expr {$first - 1}]] [lreverse [lrange $lines $first $last]] \
        [lrange $lines [expr {$last + 1}] end]]
    set text [fingers::convert [join $reversed \n] $pair_schematic pair]
    set line [device $text X3]
    list [lrange $line 1 3] [field $line ad] [field $line as] [junctions $text]
} -result {{a_1_2h g out} 1.74 1.16 {a_1_2h 1.74 13.74 a_5_6h 0.87 6.58 a_7_8h 0.145 1.58 out 2.9 22.32 vss 0.145 1.58}}

set sixteen {}
for {set finger 0} {$finger < 16} {incr finger} {
    if {$finger % 2 == 0} {
        set nets {ioutn qoutn a_1_2#}
    } else {
        set nets {a_1_2# qoutn ioutn}
    }
    set source_area [expr {$finger == 0 ? 5.8 : 2.9}]
    set source_perimeter [expr {$finger == 0 ? 40.58 : 20.29}]
    lappend sixteen "X$finger [join $nets] vss sky130_fd_pr__nfet_01v8 ad=2.9 pd=20.29 as=$source_area ps=$source_perimeter w=20 l=0.5"
}

test sixteen-fingers {sixteen alternating fingers sum to w=320 nf=16} -body {
    set line [lindex [fingers::regroup $sixteen] 0]
    list [llength [fingers::regroup $sixteen]] [lrange $line 1 3] [field $line w] [field $line nf] \
        [field $line ad] [field $line as] [field $line pd] [field $line ps] [field $line l]
} -result {1 {ioutn qoutn a_1_2#} 320 16 46.4 49.3 324.64 344.93 0.5}

test pfet-fingers {four pfet fingers become one pfet with nf=4} -body {
    set fingers {}
    foreach name {X1 X2 X3 X4} {
        lappend fingers "$name outp vbp fp vdd sky130_fd_pr__pfet_01v8 ad=1.45 pd=10.29 as=1.45 ps=10.29 w=10 l=0.5"
    }
    set lines [fingers::regroup $fingers]
    list [llength $lines] [field [lindex $lines 0] w] [field [lindex $lines 0] nf]
} -result {1 40 4}

test single-device {a lone finger keeps its values and gets nf=1} -body {
    fingers::regroup {{X6 n1 b1 vss vss sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.15}}
} -result {{X6 n1 b1 vss vss sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.15 nf=1}}

test both-ends-one-net {a finger with both diffusions on one net keeps both areas there} -body {
    set lines [fingers::regroup {
        {X1 vss vss vss vss sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.58 ps=4.58 w=1 l=0.5}
        {X2 vss vss vss vss sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58 as=0.29 ps=2.58 w=1 l=0.5}
    }]
    list [llength $lines] [junctions [join $lines \n]]
} -result {1 {vss 1.74 14.32}}

# Fingers that differ in any of the grouping's terms are kept apart
foreach {name change} {
    other-net {a_1_2# a_9_9#}
    other-gate {" qoutn " " ioutp "}
    other-body {" vss " " vdd "}
    other-length {l=0.5 l=1}
    other-width {w=20 w=10}
    other-model {nfet_01v8 nfet_01v8_lvt}
} {
    test separate-$name "a finger with $name is its own group" -body {
        set last [string map $change [lindex $sixteen end]]
        llength [fingers::regroup [lreplace $sixteen end end $last]]
    } -result 2
}

test capacitor-untouched {a MIM unit is not a transistor} -body {
    fingers::regroup {{X3 qoutn vss sky130_fd_pr__cap_mim_m3_1 l=14 w=14}}
} -result {{X3 qoutn vss sky130_fd_pr__cap_mim_m3_1 l=14 w=14}}

test spice-suffixes {values with a scale suffix} -body {
    lmap text {0.47735f 2meg 1.5e-3 3M 12} {
        format %.6g [fingers::number $text]
    }
} -result {4.7735e-16 2e+06 0.0015 0.003 12}

# Merged and garbled input
test merged-input {a merged group "M=16" is refused, its areas would be one finger's} -body {
    fingers::regroup {{X2 ioutn qoutn a_1_2# vss sky130_fd_pr__nfet_01v8 ad=2.9 pd=20.29 as=1.45 ps=10.29 w=20 l=0.5 M=16}}
} -returnCodes error -match glob -result {*one device per finger, found m=*}

test merged-lower-case {a pfet with a lower-case m is refused too} -body {
    fingers::regroup {{X7 outp vbp fp vdd sky130_fd_pr__pfet_01v8 ad=1.45 pd=10.29 as=1.45 ps=10.29 w=10 l=0.5 m=4}}
} -returnCodes error -match glob -result {*one device per finger, found m=*}

test fingered-input {a device with nf is refused} -body {
    fingers::regroup {{X7 outp vbp fp vdd sky130_fd_pr__pfet_01v8 ad=1.45 pd=10.29 as=1.45 ps=10.29 w=40 l=0.5 nf=4}}
} -returnCodes error -match glob -result {*one device per finger, found nf=*}

test bad-area {an area that is not a number fails} -body {
    fingers::regroup {{X2 d g s b sky130_fd_pr__nfet_01v8 ad=two pd=2 as=1 ps=2 w=20 l=0.5}}
} -returnCodes error -match glob -result {*'two' is not a number*}

test bad-width {a width that is not a number fails} -body {
    fingers::regroup {{X2 d g s b sky130_fd_pr__nfet_01v8 ad=1 pd=2 as=1 ps=2 w=wide l=0.5}}
} -returnCodes error -match glob -result {*'wide' is not a number*}

test missing-area {a finger without as fails} -body {
    fingers::regroup {{X2 d g s b sky130_fd_pr__nfet_01v8 ad=1 pd=2 ps=2 w=20 l=0.5}}
} -returnCodes error -match glob -result {*no as in*}

test missing-terminal {a finger with three terminals fails} -body {
    fingers::regroup {{X2 d g s sky130_fd_pr__nfet_01v8 ad=1 pd=2 as=1 ps=2 w=20 l=0.5}}
} -returnCodes error -match glob -result {*mos with 3 terminals*}

test unknown-device {a device of an unknown model fails} -body {
    fingers::totals {{X2 a b sky130_fd_pr__diode_pw2nd_05v5 area=1}}
} -returnCodes error -match glob -result {*unknown device*}

test unparsed-line {a line that is no device fails} -body {
    fingers::totals {{R1 a b 100}}
} -returnCodes error -match glob -result {*unparsed line*}

test bad-capacitance {a capacitance that is not a number fails} -body {
    fingers::totals {{C1 a b 1.5ff}}
} -returnCodes error -match glob -result {*'1.5ff' is not a number*}

test truncated {an extraction cut off before .ends fails} -body {
    fingers::convert [string range $unequal 0 [string first "X5 " $unequal]] $pair_schematic pair
} -returnCodes error -match glob -result {*no .ends after .subckt pair*}

test empty-input {an empty extraction fails} -body {
    fingers::convert "" $pair_schematic pair
} -returnCodes error -match glob -result {*no .subckt pair*}

test missing-file {the command fails on a missing extraction} -body {
    set status [catch {exec [info nameofexecutable] [file join $root layout fingers.tcl] \
        [file join $cases no_such_extraction.spice] [file join $cases fingers_unequal.spice] pair} output]
    list $status [string match "*no such file*" $output]
} -result {1 1}

test command-output {the command writes the regrouped cell} -body {
    set schematic [file join [scratch_directory fingers] pair.spice]
    set channel [open $schematic w]
    puts $channel $pair_schematic
    close $channel
    set text [exec [info nameofexecutable] [file join $root layout fingers.tcl] \
        [file join $cases fingers_unequal.spice] $schematic pair]
    list [devices $text] [lindex [split [device $text X0] " "] end]
} -result {6 nf=4}

# The totals check
test differences-both-ways {a moved value is found in both orders} -body {
    set less [dict create {out junction_area} 1.16 {a_1_2h junction_area} 1.74]
    set more [dict create {out junction_area} 1.45 {a_1_2h junction_area} 1.74]
    list [fingers::differences $less $more] [fingers::differences $more $less] [fingers::differences $less $less]
} -result {{{out junction_area: 1.16 -> 1.45}} {{out junction_area: 1.45 -> 1.16}} {}}

test differences-missing {a total on one side only is a difference} -body {
    fingers::differences [dict create {out capacitors} 3] [dict create {outx capacitors} 3]
} -result {{out capacitors: 3 -> 0} {outx capacitors: 0 -> 3}}

test totals-fixture {the fixture's totals per net} -body {
    set totals [fingers::totals [dict get [fingers::cell $unequal pair] body]]
    lmap key {{out junction_area} {out diffusion_fingers} {out diffusion_width} {g gate_fingers}
        {vss body_fingers} {a_1_2# {length sky130_fd_pr__res_high_po_1p41}} {out {mim area}}
        {out capacitance} {vss capacitors}} {
        format %.6g [dict get $totals $key]
    }
} -result {2.9 6 14 4 5 28.7 196 1.75e-15 1}

test totals-nf {a regrouped device counts its fingers and its whole width} -body {
    set totals [fingers::totals {{X0 d g s b sky130_fd_pr__nfet_01v8 ad=1 pd=2 as=3 ps=4 w=320 l=0.5 nf=16}}]
    list [dict get $totals {d diffusion_fingers}] [dict get $totals {g gate_width}] \
        [dict get $totals [list "finger group" {sky130_fd_pr__nfet_01v8 g b 0.5 20 d s} fingers]]
} -result {16.0 320.0 16.0}

test merged-areas-found {one finger's areas times four, as Magic's merge wrote them, moves area} -body {
    set fingers [lrange [dict get [fingers::cell $unequal pair] body] 0 3]
    set merged {{X0 out g a_1_2# vss sky130_fd_pr__nfet_01v8 ad=1.16 pd=9.16 as=2.32 ps=18.32 w=8 l=0.5 nf=4}}
    fingers::differences [fingers::totals $fingers] [fingers::totals $merged]
} -result {{a_1_2# junction_area: 1.74 -> 2.32} {a_1_2# junction_perimeter: 13.74 -> 18.32}}

test renamed-collision {two nets that would share a name after the '#' fails} -body {
    fingers::rename_lines {a b} {{C1 a_1# a_1h 1f}}
} -returnCodes error -match glob -result {*both become a_1h*}

# A regrouping that moves area between nets must fail its own check
test turned-round-fault {the planted fault is caught by the totals check} -body {
    set directory [scratch_directory fingers_fault]
    file mkdir [file join $directory layout]
    file copy [file join $root layout fingers.tcl] [file join $directory layout fingers.tcl]
    exec patch -s -p1 -d $directory -i [file join $root tests faults fingers_turned_round.patch]
    set schematic [file join $directory pair.spice]
    set channel [open $schematic w]
    puts $channel $pair_schematic
    close $channel
    set status [catch {exec [info nameofexecutable] [file join $directory layout fingers.tcl] \
        [file join $cases fingers_unequal.spice] $schematic pair} output]
    list $status [string match "*changed * totals*out junction_area: 2.9 -> *" $output]
} -result {1 1}

# Ports and names
set schematic {.subckt cell a b c
X1 a b c c sky130_fd_pr__nfet_01v8 W=40 L=0.5 nf=2
.ends}
set extracted {* from Magic
.subckt cell c a
+ b
X0 a b c# c sky130_fd_pr__nfet_01v8 ad=1 pd=2 as=1 ps=2 w=20 l=0.5
X1 c# b a c sky130_fd_pr__nfet_01v8 ad=1 pd=2 as=1 ps=2 w=20 l=0.5
C0 c# c 1e-15
.ends}

test port-order {ports come in the schematic's order, with the fingers regrouped} -body {
    set text [fingers::convert $extracted $schematic cell]
    list [lindex [split $text \n] 1] [field [lindex [split $text \n] 2] w] [field [lindex [split $text \n] 2] nf]
} -result {{.subckt cell a b c} 40 2}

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
