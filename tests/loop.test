# Two-injection loop gain and phase margin

source [file join [file dirname [file normalize [info script]]] cases common.tcl]
source [file join $root lib measure.tcl]

# Two-pole loop gain A0/((1 + jf/p1)(1 + jf/p2))
proc two_pole {f gain p1 p2} {
    measure::cdiv [list $gain 0.0] [measure::cmul [list 1.0 [expr {$f / $p1}]] [list 1.0 [expr {$f / $p2}]]]
}

# Unity crossing by bisection in log frequency, then the textbook margin
proc analytic_margin {gain p1 p2} {
    set low [expr {log10($p1)}]
    set high 12.0
    for {set i 0} {$i < 200} {incr i} {
        set middle [expr {($low + $high) / 2.0}]
        if {[measure::cmag [two_pole [expr {10.0 ** $middle}] $gain $p1 $p2]] > 1.0} {
            set low $middle
        } else {
            set high $middle
        }
    }
    set fu [expr {10.0 ** $low}]
    set pm [expr {180.0 - (atan($fu / $p1) + atan($fu / $p2)) * 180.0 / acos(-1.0)}]
    list $pm $fu
}

proc log_grid {start stop per_decade} {
    set freqs {}
    set count [expr {int(round(log10($stop / $start) * $per_decade))}]
    for {set i 0} {$i <= $count} {incr i} {
        lappend freqs [expr {$start * 10.0 ** (double($i) / $per_decade)}]
    }
    return $freqs
}

# Probe quantities in Tcl

# Nodal analysis of the probe between an ideal amplifier -A with output
# resistance Ro and a load Zin, with the probe node x on the driven side
# (Vprobe x y, Iprobe 0 x, y on the amplifier side). With D = A Zin + Ro + Zin:
#   run 1: vx = Zin/D       ix = -1/D
#   run 2: vx = Ro Zin/D    ix = Zin (A + 1)/D
# and the loop gain is A Zin/(Ro + Zin).
proc probe_runs {freqs gain p1 p2 ro zin} {
    set vx1 {}
    set ix1 {}
    set vx2 {}
    set ix2 {}
    foreach f $freqs {
        set amplifier [two_pole $f $gain $p1 $p2]
        set d [measure::cadd [measure::cmul $amplifier [list $zin 0.0]] [list [expr {$ro + $zin}] 0.0]]
        lappend vx1 [measure::cdiv [list $zin 0.0] $d]
        lappend ix1 [measure::cdiv {-1.0 0.0} $d]
        lappend vx2 [measure::cdiv [list [expr {$ro * $zin}] 0.0] $d]
        lappend ix2 [measure::cdiv [measure::cmul [list $zin 0.0] [measure::cadd $amplifier {1.0 0.0}]] $d]
    }
    list $vx1 $ix1 $vx2 $ix2
}

test tian-1.1 {loop gain of the divided amplifier} -body {
    lassign [probe_runs {1.0e5} 1000.0 1.0e3 1.0e6 1.0e3 9.0e3] vx1 ix1 vx2 ix2
    measure::tian_loop_gain [lindex $vx1 0] [lindex $ix1 0] [lindex $vx2 0] [lindex $ix2 0]
} -match near -result [list [two_pole 1.0e5 900.0 1.0e3 1.0e6] 1e-9]

test tian-1.2 {phase margin of a two-pole loop} -body {
    set freqs [log_grid 10.0 1.0e8 50]
    set result [measure::phase_margin $freqs {*}[probe_runs $freqs 1000.0 1.0e3 1.0e6 1.0e3 9.0e3]]
    dict get $result pm_deg
} -match near -result [list [lindex [analytic_margin 900.0 1.0e3 1.0e6] 0] 1.0]

test tian-1.3 {unity frequency of a two-pole loop} -body {
    set freqs [log_grid 10.0 1.0e8 50]
    set result [measure::phase_margin $freqs {*}[probe_runs $freqs 1000.0 1.0e3 1.0e6 1.0e3 9.0e3]]
    expr {[dict get $result f_unity] / [lindex [analytic_margin 900.0 1.0e3 1.0e6] 1]}
} -match near -result {1.0 0.01}

test tian-1.4 {loop still above unity at the top of the sweep} -body {
    set freqs [log_grid 10.0 1.0e4 50]
    measure::phase_margin $freqs {*}[probe_runs $freqs 1000.0 1.0e3 1.0e6 1.0e3 9.0e3]
} -returnCodes error -match glob -result {*never falls through unity*}

test tian-1.5 {loop below unity from the start} -body {
    set freqs [log_grid 10.0 1.0e8 50]
    measure::phase_margin $freqs {*}[probe_runs $freqs 0.5 1.0e3 1.0e6 1.0e3 9.0e3]
} -returnCodes error -match glob -result {*starts below unity*}

test tian-1.6 {run lists of different lengths} -body {
    set freqs [log_grid 10.0 1.0e8 50]
    lassign [probe_runs $freqs 1000.0 1.0e3 1.0e6 1.0e3 9.0e3] vx1 ix1 vx2 ix2
    measure::phase_margin $freqs $vx1 $ix1 [lrange $vx2 0 end-1] $ix2
} -returnCodes error -match glob -result {*vx2 has * points, expected *}

# Probe quantities from ngspice

# Runs the deck in a scratch directory and returns, for probes a and b, the
# frequencies and the four probe quantities read back from wrdata.
proc run_loop_deck {} {
    set run [scratch_directory loop]
    set here [pwd]
    cd $run
    set status [catch {exec ngspice -b [file join $::cases loop_two_pole.cir] >& ngspice.log} message]
    cd $here
    if {$status} {
        file delete -force $run
        error "ngspice failed: $message"
    }

    set result {}
    foreach probe {a b} {
        set tables {}
        foreach run_kind {voltage current} {
            lappend tables [measure::read_table [file join $run probe_${probe}_$run_kind.txt] 6]
        }
        lassign $tables voltage_run current_run
        if {[llength $voltage_run] != [llength $current_run]} {
            file delete -force $run
            error "probe $probe runs have different lengths"
        }
        set freqs {}
        set vx1 {}
        set ix1 {}
        set vx2 {}
        set ix2 {}
        foreach first $voltage_run second $current_run {
            lassign $first f vr vi f_again ir ii
            lassign $second g wr wi g_again jr ji
            if {$f != $f_again || $f != $g || $g != $g_again} {
                file delete -force $run
                error "probe $probe frequency columns disagree at $f Hz"
            }
            lappend freqs $f
            lappend vx1 [list $vr $vi]
            lappend ix1 [list $ir $ii]
            lappend vx2 [list $wr $wi]
            lappend ix2 [list $jr $ji]
        }
        dict set result $probe [list $freqs $vx1 $ix1 $vx2 $ix2]
    }
    file delete -force $run
    return $result
}

test tian-2.1 {phase margin from ngspice at both probe positions} -body {
    set runs [run_loop_deck]
    list [dict get [measure::phase_margin {*}[dict get $runs a]] pm_deg]\
            [dict get [measure::phase_margin {*}[dict get $runs b]] pm_deg]
} -match near -result [list [lrepeat 2 [lindex [analytic_margin 900.0 1.0e3 1.0e6] 0]] 1.0]

test tian-2.2 {unity frequency from ngspice} -body {
    set runs [run_loop_deck]
    set fu [lindex [analytic_margin 900.0 1.0e3 1.0e6] 1]
    list [expr {[dict get [measure::phase_margin {*}[dict get $runs a]] f_unity] / $fu}]\
            [expr {[dict get [measure::phase_margin {*}[dict get $runs b]] f_unity] / $fu}]
} -match near -result {{1.0 1.0} 0.01}

# Probe tables as ngspice writes them

proc write_probe_tables {folder freqs vx1 ix1 vx2 ix2} {
    foreach name {voltage current} vx [list $vx1 $vx2] ix [list $ix1 $ix2] {
        set handle [open [file join $folder $name.txt] w]
        foreach f $freqs v $vx i $ix {
            puts $handle "$f [lindex $v 0] [lindex $v 1] $f [lindex $i 0] [lindex $i 1]"
        }
        close $handle
    }
}

test tian-3.1 {margin from the two tables of a probe} -body {
    set folder [scratch_directory probe]
    set freqs [log_grid 10.0 1.0e8 50]
    write_probe_tables $folder $freqs {*}[probe_runs $freqs 1000.0 1.0e3 1.0e6 1.0e3 9.0e3]
    set result [measure::probe_margin [file join $folder voltage.txt] [file join $folder current.txt]]
    file delete -force $folder
    dict get $result pm_deg
} -match near -result [list [lindex [analytic_margin 900.0 1.0e3 1.0e6] 0] 1.0]

test tian-3.2 {tables of a probe at other frequencies} -body {
    set folder [scratch_directory probe]
    set freqs [log_grid 10.0 1.0e8 50]
    lassign [probe_runs $freqs 1000.0 1.0e3 1.0e6 1.0e3 9.0e3] vx1 ix1 vx2 ix2
    write_probe_tables $folder $freqs $vx1 $ix1 $vx2 $ix2
    set shifted [lmap f $freqs {expr {$f * 1.01}}]
    set handle [open [file join $folder current.txt] w]
    foreach f $shifted v $vx2 i $ix2 {
        puts $handle "$f [lindex $v 0] [lindex $v 1] $f [lindex $i 0] [lindex $i 1]"
    }
    close $handle
    set status [catch {measure::probe_margin [file join $folder voltage.txt] [file join $folder current.txt]} message]
    file delete -force $folder
    list $status $message
} -match glob -result {1 *different frequency points*}

cleanupTests
