# The model's parameter file, its testbench and the loss resistor's segments

package require Tcl 8.6
source [file join [file dirname [file normalize [info script]]] measure.tcl]

namespace eval model {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    variable binary [file join $root build model invif_tb]
}

# The six integrators by the names the parameter file uses (s1.i to s3.q)
proc model::integrators {} {
    set result {}
    foreach section {1 2 3} {
        foreach line {i q} {
            lappend result s$section.$line
        }
    }
    return $result
}

# Every name the testbench reads, in the order the file gives them
proc model::names {} {
    set names {f0_hz}
    foreach integrator [model::integrators] {
        foreach unit {gi gc1 gc2} {
            foreach what {gm phase_deg go} {
                lappend names $integrator.$unit.$what
            }
        }
        foreach what {rl cp cn} {
            lappend names $integrator.$what
        }
    }
    return $names
}

proc model::write_params {file params title} {
    set handle [open $file w]
    puts $handle "# $title"
    foreach name [model::names] {
        if {![dict exists $params $name]} {
            close $handle
            error "model::write_params: no value for $name"
        }
        puts $handle [format "%s %.9e" $name [measure::number [dict get $params $name] $name]]
    }
    close $handle
}

proc model::read_params {file} {
    set handle [open $file r]
    set text [read $handle]
    close $handle
    set params [dict create]
    foreach line [split $text \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        if {[llength $line] != 2} {
            error "model::read_params: '$line' in $file is not a name and a value"
        }
        lassign $line name value
        dict set params $name [measure::number $value "$name in $file"]
    }
    return $params
}

# Runs the testbench; returns a dict of freqs and the pos/neg I/Q phasors
proc model::run {params_file out_file args} {
    variable binary
    if {![file executable $binary]} {
        error "model::run: $binary is not built (make model)"
    }
    file delete $out_file
    if {[catch {exec $binary +params=$params_file +out=$out_file {*}$args 2>@1} result]} {
        error "model::run: the testbench failed: $result"
    }
    return [model::read_response $out_file]
}

proc model::read_response {file} {
    set response [dict create freqs {} posI {} posQ {} negI {} negQ {}]
    foreach row [measure::read_table $file 9 1] {
        lassign $row f pire piim pqre pqim nire niim nqre nqim
        dict lappend response freqs $f
        dict lappend response posI [list $pire $piim]
        dict lappend response posQ [list $pqre $pqim]
        dict lappend response negI [list $nire $niim]
        dict lappend response negQ [list $nqre $nqim]
    }
    return $response
}

proc model::irr_min {response fmin fmax} {
    dict with response {
        return [measure::irr_min_db $freqs $posI $negI $posQ $negQ $fmin $fmax]
    }
}

# The XRL lines of the integrator's netlist, as {name a b rest}
proc model::rl_segments {file} {
    set handle [open $file r]
    set text [read $handle]
    close $handle
    set segments {}
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*(XRL\S*)\s+(\S+)\s+(\S+)\s+(\S+)\s+(sky130_fd_pr__res_high_po.*)$} $line -> name a b body rest]} {
            lappend segments [list $name $a $b $body $rest]
        }
    }
    if {[llength $segments] == 0} {
        error "model::rl_segments: no XRL resistor in $file"
    }
    return $segments
}

# One chain of those segments between p and n; inner nodes get the suffix
proc model::rl_place {segments p n suffix} {
    set lines {}
    foreach segment $segments {
        lassign $segment name a b body rest
        set ends {}
        foreach end [list $a $b] {
            switch -- $end {
                outp { lappend ends $p }
                outn { lappend ends $n }
                vss { lappend ends 0 }
                default { lappend ends $end$suffix }
            }
        }
        if {$body ne "vss"} {
            error "model::rl_place: $name has its body on $body, not vss"
        }
        lappend lines "$name$suffix [join $ends] 0 $rest"
    }
    return $lines
}

# Admittance arithmetic
#
# In the admittance runs each output node is held at the common mode by a
# 0 V source, and one pair at a time is driven with +0.5 V on its p node and
# -0.5 V on its n node. A source's current flows from its node into it, so
# the source puts the negative of that current into the node. Twice that is
# the node's entry per volt on the node, and per volt of differential drive.

# One drive's wrdata row (the frequency, then re and im of each pair's p and
# n source in turn), as a dict pair -> side -> the current put in, {re im}
proc model::held_currents {row pairs} {
    set expected [expr {1 + 4 * [llength $pairs]}]
    if {[llength $row] != $expected} {
        error "model::held_currents: row has [llength $row] values, expected $expected for pairs $pairs"
    }
    set values [lrange $row 1 end]
    set result [dict create]
    foreach pair $pairs {
        foreach side {p n} {
            set values [lassign $values re im]
            set re [measure::number $re "model::held_currents: $pair$side real part"]
            set im [measure::number $im "model::held_currents: $pair$side imaginary part"]
            dict set result $pair $side [list [expr {-2.0 * $re}] [expr {-2.0 * $im}]]
        }
    }
    return $result
}

proc model::entry {into drive pair side} {
    if {![dict exists $into $drive $pair $side]} {
        error "model: no current of pair $pair ($side) under drive $drive"
    }
    return [dict get $into $drive $pair $side]
}

# Differential current (i_p - i_n)/2 that the held sources put into a pair
# per volt of differential drive
proc model::transfer {into drive pair} {
    set p [model::entry $into $drive $pair p]
    set n [model::entry $into $drive $pair n]
    return [measure::cmul [measure::csub $p $n] {0.25 0.0}]
}

# A unit that pushes y into its pair: its Gm, and its phase lag at the
# drive's frequency (a lead reads negative)
proc model::unit {y} {
    return [dict create gm [measure::cmag $y] phase_deg [expr {-[measure::cphase_deg $y]}]]
}

# A pair's own load: each node's capacitance to the held nodes, and the
# conductance between the pair's nodes
proc model::node_load {into pair omega} {
    lassign [model::entry $into $pair $pair p] pre pim
    lassign [model::entry $into $pair $pair n] nre nim
    return [dict create cp [expr {$pim / $omega}] cn [expr {-$nim / $omega}] \
                conductance [expr {($pre - $nre) / 4.0}]]
}

# Loss resistor from its two sources' currents at +0.5 and -0.5 V; the
# row is the frequency, then re and im of the p and n source
proc model::loss_resistance {row} {
    if {[llength $row] != 5} {
        error "model::loss_resistance: row has [llength $row] values, expected 5"
    }
    lassign [measure::numbers $row "model::loss_resistance: row"] frequency pre pim nre nim
    if {$nre - $pre <= 0.0} {
        error "model::loss_resistance: no conductance between the nodes ([expr {$nre - $pre}] A)"
    }
    return [expr {2.0 / ($nre - $pre)}]
}

# One integrator's parameters (gi.gm, gi.phase_deg, gi.go, the same for
# gc1 and gc2, rl, cp, cn) from the currents of every drive. The integrator
# sits on pair k of line i or q; other is the pair of the other line in its
# section, and feeder the pair that drives its input.
proc model::integrator {into k line other feeder omega rl} {
    if {$line ni {i q}} {
        error "model::integrator: line '$line' is neither i nor q"
    }
    set params [dict create rl $rl]

    # The units push -Y into the pair. I takes Q crossed, so its units
    # give -Gc and Q's give +Gc; the two coupling units share it.
    set y [model::transfer $into $other $k]
    if {$line eq "q"} {
        set y [measure::cmul $y {-1.0 0.0}]
    }
    set y [measure::cmul $y {0.5 0.0}]
    foreach unit {gc1 gc2} {
        dict for {name value} [model::unit $y] {
            dict set params $unit.$name $value
        }
    }
    dict for {name value} [model::unit [measure::cmul [model::transfer $into $feeder $k] {-1.0 0.0}]] {
        dict set params gi.$name $value
    }

    # The pair's conductance less RL, shared by its three units
    set load [model::node_load $into $k $omega]
    dict set params cp [dict get $load cp]
    dict set params cn [dict get $load cn]
    set conductance [dict get $load conductance]
    set go [expr {($conductance - 1.0 / $rl) / 3.0}]
    if {$go < 0} {
        error "model::integrator: pair $k has [format %.4g $conductance] S, below 1/RL"
    }
    foreach unit {gi gc1 gc2} {
        dict set params $unit.go $go
    }
    return $params
}

# Band comparison

# Least IRR of the I output alone and of the Q output alone, as a dict i q
proc model::irr_apart {response fmin fmax} {
    dict with response {
        # one output at a time: its phasors stand for both
        set i [measure::irr_min_db $freqs $posI $negI $posI $negI $fmin $fmax]
        set q [measure::irr_min_db $freqs $posQ $negQ $posQ $negQ $fmin $fmax]
    }
    return [dict create i $i q $q]
}

# Both sweeps at the same points, within a fraction tolerance of each
proc model::same_frequencies {model transistors tolerance} {
    set model [measure::numbers $model "model::same_frequencies: model"]
    set transistors [measure::numbers $transistors "model::same_frequencies: transistors"]
    if {[llength $model] != [llength $transistors]} {
        error "model::same_frequencies: the model has [llength $model] points, the transistors [llength $transistors]"
    }
    foreach a $model b $transistors {
        if {abs($a - $b) > $tolerance * abs($b)} {
            error "model::same_frequencies: the model's $a Hz is not the transistors' $b Hz"
        }
    }
}

# Larger of the I and Q differences, from two dicts i q of least IRR in dB
proc model::least_error_db {model transistors} {
    set worst 0.0
    foreach line {i q} {
        foreach what {model transistors} {
            if {![dict exists [set $what] $line]} {
                error "model::least_error_db: the $what have no $line figure"
            }
        }
        set error [measure::abs_error_db [dict get $model $line] [dict get $transistors $line]]
        set worst [expr {max($worst, $error)}]
    }
    return $worst
}

# Largest difference in IRR between two responses at the same points of the
# band, I and Q apart: a dict of the difference in dB, its output and its
# frequency. It bounds the difference of the least IRRs as well.
proc model::point_error_db {model transistors fmin fmax} {
    set what "model::point_error_db"
    model::same_frequencies [dict get $model freqs] [dict get $transistors freqs] 1e-9
    set worst ""
    foreach line {I Q} {
        foreach response {model transistors} {
            set irr($response) {}
            dict with $response {
                foreach pos [set pos$line] neg [set neg$line] {
                    lappend irr($response) [measure::irr_db $pos $neg]
                }
            }
        }
        foreach f [dict get $model freqs] a $irr(model) b $irr(transistors) {
            if {$f < $fmin || $f > $fmax} {
                continue
            }
            set error [expr {abs($a - $b)}]
            if {$worst eq "" || $error > [dict get $worst error_db]} {
                set worst [dict create error_db $error line [string tolower $line] f_hz $f]
            }
        }
    }
    if {$worst eq ""} {
        error "$what: no frequency point lies in \[$fmin, $fmax\]"
    }
    return $worst
}

# Mismatch draws

# One standard normal value (Box-Muller), from two calls of rand()
proc model::gauss {} {
    set u [expr {1.0 - rand()}]
    set v [expr {rand()}]
    return [expr {sqrt(-2.0 * log($u)) * cos(2 * acos(-1) * $v)}]
}

# Spread of a pair's two node capacitances, from matched lists of their
# relative deviations with the means taken out. The differential part
# (p + n)/2 moves the capacitance that the differential response sees. The
# common part (p - n)/2 is a current that enters both nodes alike, which
# reads as opposite changes of cp and cn. Returns each part's one sigma,
# the correlation of the two parts, and that of p and n.
proc model::pair_spreads {p n} {
    set what "model::pair_spreads"
    set p [measure::numbers $p "$what: p"]
    set n [measure::numbers $n "$what: n"]
    if {[llength $p] != [llength $n]} {
        error "$what: [llength $p] p deviations against [llength $n] n deviations"
    }
    if {[llength $p] < 2} {
        error "$what: [llength $p] deviations are too few for a spread"
    }

    set sums [dict create dd 0.0 cc 0.0 dc 0.0 pp 0.0 nn 0.0 pn 0.0]
    foreach a $p b $n {
        set d [expr {($a + $b) / 2.0}]
        set c [expr {($a - $b) / 2.0}]
        foreach {name x y} [list dd $d $d cc $c $c dc $d $c pp $a $a nn $b $b pn $a $b] {
            dict set sums $name [expr {[dict get $sums $name] + $x * $y}]
        }
    }
    dict with sums {}
    if {$dd <= 0.0 || $cc <= 0.0} {
        error "$what: the deviations show no differential or no common spread"
    }
    set count [llength $p]
    return [dict create \
        differential [expr {sqrt($dd / $count)}] \
        common [expr {sqrt($cc / $count)}] \
        correlation [expr {$dc / sqrt($dd * $cc)}] \
        correlation_pn [expr {$pn / sqrt($pp * $nn)}]]
}

# One draw of a pair's relative deviations {p n} with the spreads that
# model::pair_spreads gives. It takes exactly two values of model::gauss.
proc model::pair_draw {spreads} {
    set what "model::pair_draw"
    foreach name {differential common correlation} {
        if {![dict exists $spreads $name]} {
            error "$what: no $name spread"
        }
        set $name [measure::number [dict get $spreads $name] "$what: $name"]
    }
    if {$differential < 0.0 || $common < 0.0 || abs($correlation) > 1.0} {
        error "$what: spreads $differential and $common with correlation $correlation cannot be drawn"
    }
    set first [model::gauss]
    set second [model::gauss]
    set d [expr {$differential * $first}]
    set c [expr {$common * ($correlation * $first + sqrt(1.0 - $correlation * $correlation) * $second)}]
    return [list [expr {$d + $c}] [expr {$d - $c}]]
}
