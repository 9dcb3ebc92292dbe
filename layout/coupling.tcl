# Uncancelled I-to-Q coupling of the trim array, read from an extracted netlist

source [file join [file dirname [file normalize [info script]]] cap_array.tcl]

namespace eval coupling {
    variable outputs {ioutp ioutn qoutp qoutn}
    variable codes {0 3 12 31}

    # cap_mim_m3_1 at the kit's typical corner: 2 fF/um2 over the drawn
    # width and length, each grown by 0.15 um
    variable mim_density 2.0
    variable mim_bias 0.15
}

# A SPICE value in fF
proc coupling::femto {text} {
    set scales {"" 1e15 a 1e-3 f 1.0 p 1e3 n 1e6 u 1e9}
    if {![regexp -nocase {^([-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:e[-+]?[0-9]+)?)([a-z]*)$} $text -> number suffix]
            || ![dict exists $scales [string tolower $suffix]]} {
        error "coupling: '$text' is not a capacitance"
    }
    return [expr {$number * [dict get $scales [string tolower $suffix]]}]
}

# One capacitance of a MIM unit in fF, from its w, l and an optional multiplier
proc coupling::mim {words line} {
    variable mim_density
    variable mim_bias
    set size [dict create m 1]
    foreach word $words {
        if {![regexp {^([A-Za-z]+)=(\S+)$} $word -> name value]} {
            error "coupling: unread word '$word' in: $line"
        }
        set name [string tolower $name]
        if {$name ni {w l m mf}} {
            error "coupling: unknown parameter '$name' in: $line"
        }
        if {![string is double -strict $value] || $value <= 0} {
            error "coupling: $name is not a positive number in: $line"
        }
        dict set size [expr {$name eq "mf" ? "m" : $name}] $value
    }
    if {![dict exists $size w] || ![dict exists $size l]} {
        error "coupling: a MIM unit without w and l: $line"
    }
    dict with size {
        return [expr {$mim_density * ($w + $mim_bias) * ($l + $mim_bias) * $m}]
    }
}

# The capacitors of one cell, MIM units included, as {net net fF}, its MIM
# units' plates as {top bottom}, and its bank switches as {bit net}, where
# the bit is the gate's trim pin bN
proc coupling::parse {text cell} {
    set capacitors {}
    set plates {}
    set switches {}
    set inside 0
    set found 0
    foreach line [split [regsub -all {\n\+} $text " "] \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "*"} {
            continue
        }
        set words [regexp -all -inline {\S+} $line]
        set first [string tolower [lindex $words 0]]
        if {$first eq ".subckt"} {
            set inside [expr {[lindex $words 1] eq $cell}]
            incr found $inside
            continue
        }
        if {$first eq ".ends"} {
            set inside 0
            continue
        }
        if {!$inside} {
            continue
        }

        switch -glob -- $first {
            c* {
                if {[llength $words] != 4} {
                    error "coupling: unread capacitor: $line"
                }
                lassign $words - a b value
                lappend capacitors [list $a $b [femto $value]]
            }
            x* {
                set model [lsearch -inline -regexp $words {^sky130_fd_pr__}]
                set at [lsearch -exact $words $model]
                if {$model eq "sky130_fd_pr__cap_mim_m3_1"} {
                    if {$at != 3} {
                        error "coupling: a MIM unit needs two plates: $line"
                    }
                    lappend capacitors [list [lindex $words 1] [lindex $words 2] \
                        [mim [lrange $words 4 end] $line]]
                    lappend plates [lrange $words 1 2]
                } elseif {$model eq "sky130_fd_pr__nfet_01v8" && [regexp {^b([0-9])$} [lindex $words 2] -> bit]} {
                    if {$at != 5} {
                        error "coupling: a switch needs four terminals: $line"
                    }
                    set ends [lsearch -all -inline -not -exact [list [lindex $words 1] [lindex $words 3]] vss]
                    if {[llength $ends] != 1} {
                        error "coupling: a switch must join one net to vss: $line"
                    }
                    lappend switches [list $bit [lindex $ends 0]]
                }
            }
        }
    }
    if {$found != 1} {
        error "coupling: [expr {$found ? "more than one" : "no"}] .subckt $cell"
    }
    return [dict create capacitors $capacitors plates $plates switches $switches]
}

# Each output's bank net per bit, checked: every bit of every output has one
# net, which reaches no other output through a MIM unit
proc coupling::banks {circuit bits} {
    variable outputs
    set owner [dict create]
    foreach plate [dict get $circuit plates] {
        lassign $plate top bottom
        if {$top in $outputs} {
            dict lappend owner $bottom $top
        }
    }
    set banks [dict create]
    foreach switch [lsort -unique [dict get $circuit switches]] {
        lassign $switch bit net
        if {$bit >= $bits} {
            error "coupling: a switch on b$bit, beyond $bits bits"
        }
        if {![dict exists $owner $net]} {
            error "coupling: bank net $net of b$bit touches no output"
        }
        set nodes [lsort -unique [dict get $owner $net]]
        if {[llength $nodes] != 1} {
            error "coupling: bank net $net of b$bit touches [join $nodes {, }]"
        }
        set node [lindex $nodes 0]
        if {[dict exists $banks $node $bit] && [dict get $banks $node $bit] ne $net} {
            error "coupling: $node has two nets on b$bit"
        }
        dict set banks $node $bit $net
    }
    foreach node $outputs {
        for {set bit 0} {$bit < $bits} {incr bit} {
            if {![dict exists $banks $node $bit]} {
                error "coupling: $node has no bank net on b$bit"
            }
        }
    }
    return $banks
}

# Couplings between the kept nets, with the floating nets eliminated from the
# capacitance matrix; every other net is ground. Returns {net net} -> fF.
proc coupling::reduce {capacitors keep floating} {
    set nets [concat $keep $floating]
    set matrix [dict create]
    foreach i $nets {
        foreach j $nets {
            dict set matrix $i $j 0.0
        }
    }
    foreach capacitor $capacitors {
        lassign $capacitor a b value
        if {$a eq $b} {
            continue
        }
        foreach net [list $a $b] {
            if {$net in $nets} {
                dict set matrix $net $net [expr {[dict get $matrix $net $net] + $value}]
            }
        }
        if {$a in $nets && $b in $nets} {
            dict set matrix $a $b [expr {[dict get $matrix $a $b] - $value}]
            dict set matrix $b $a [expr {[dict get $matrix $b $a] - $value}]
        }
    }

    # Kron reduction, one floating net at a time
    set left $nets
    foreach k $floating {
        set pivot [dict get $matrix $k $k]
        if {$pivot <= 0} {
            error "coupling: floating net $k has no capacitance"
        }
        set left [lsearch -all -inline -not -exact $left $k]
        foreach i $left {
            set factor [expr {[dict get $matrix $i $k] / $pivot}]
            foreach j $left {
                dict set matrix $i $j [expr {[dict get $matrix $i $j] - $factor * [dict get $matrix $k $j]}]
            }
        }
    }

    set couplings [dict create]
    foreach i $keep {
        foreach j $keep {
            if {$i ne $j} {
                dict set couplings [list $i $j] [expr {-[dict get $matrix $i $j]}]
            }
        }
    }
    return $couplings
}

# (C(I+,Q+) + C(I-,Q-) - C(I+,Q-) - C(I-,Q+)) / 2 in fF at one trim code,
# the off bits' bank nets floating and the on bits' grounded
proc coupling::uncancelled {circuit banks code bits} {
    variable outputs
    if {![string is integer -strict $code] || $code < 0 || $code >= (1 << $bits)} {
        error "coupling: code '$code' is not one of $bits bits"
    }
    set floating {}
    dict for {node nets} $banks {
        dict for {bit net} $nets {
            if {!(($code >> $bit) & 1)} {
                lappend floating $net
            }
        }
    }
    set c [reduce [dict get $circuit capacitors] $outputs $floating]
    return [expr {([dict get $c {ioutp qoutp}] + [dict get $c {ioutn qoutn}]
        - [dict get $c {ioutp qoutn}] - [dict get $c {ioutn qoutp}]) / 2.0}]
}

proc coupling::worst {values} {
    if {[llength $values] == 0} {
        error "coupling: no values"
    }
    set worst 0.0
    foreach value $values {
        set worst [expr {max($worst, abs($value))}]
    }
    return $worst
}

# First and second moments of each output's units about the array centre,
# in pitches, from the map: node -> {x y xx yy xy}
proc coupling::moments {} {
    variable outputs
    lassign [cap_array::units] rows columns units
    set centre_x [expr {($columns - 1) / 2.0}]
    set centre_y [expr {($rows - 1) / 2.0}]
    set result [dict create]
    foreach node $outputs {
        set sums {0.0 0.0 0.0 0.0 0.0}
        set count 0
        foreach unit $units {
            lassign $unit name - row column
            if {$name ne $node} {
                continue
            }
            set x [expr {$column - $centre_x}]
            set y [expr {$row - $centre_y}]
            set terms [list $x $y [expr {$x * $x}] [expr {$y * $y}] [expr {$x * $y}]]
            set sums [lmap sum $sums term $terms {expr {$sum + $term}}]
            incr count
        }
        if {$count == 0} {
            error "coupling: the map has no unit of $node"
        }
        dict set result $node [lmap sum $sums {expr {$sum / $count}}]
    }
    return $result
}

proc coupling::read {path} {
    if {![file readable $path]} {
        error "coupling: cannot read '$path'"
    }
    set channel [open $path r]
    set text [::read $channel]
    close $channel
    return $text
}

# Figures for the netlist, one "name = value" line each
proc coupling::report {text cell} {
    variable codes
    set circuit [parse $text $cell]
    set banks [banks $circuit 5]
    set lines {}
    set values {}
    foreach code $codes {
        set value [uncancelled $circuit $banks $code 5]
        lappend lines [format "iq_code%d_ff = %.3f" $code $value]
        lappend values $value
    }
    lappend lines [format "iq_worst_ff = %.3f" [worst $values]]
    dict for {node values} [moments] {
        foreach name {x y xx yy xy} value $values {
            lappend lines [format "%s_%s = %.4f" $node $name $value]
        }
    }
    return [join $lines \n]
}

if {[info exists argv0] && [file tail $argv0] eq "coupling.tcl"} {
    set cell complex_section
    if {[lindex $argv 0] eq "-cell"} {
        set cell [lindex $argv 1]
        set argv [lrange $argv 2 end]
    }
    if {[llength $argv] != 1} {
        puts stderr "usage: tclsh coupling.tcl ?-cell CELL? NETLIST"
        exit 2
    }
    if {[catch {coupling::report [coupling::read [lindex $argv 0]] $cell} text]} {
        puts stderr $text
        exit 1
    }
    puts $text
}
