# servo: loop gain of the vbp servo in bias_gen, broken at the amplifier's output
source [file join [file dirname [info script]] common.tcl]

proc fail {message} {
    puts stderr "servo: $message"
    exit 1
}

# The servo drives vbp from the only transistors in bias_gen whose drain is
# vbp. Their drains move to vbp_drive, and a two-injection probe joins the two
# nets again, so the deck's circuit and its mismatch draw stay as in the other
# benches.
proc probed_netlist {source target} {
    set handle [open $source r]
    set lines [split [read $handle] \n]
    close $handle
    set inside 0
    set moved 0
    set result {}
    foreach line $lines {
        if {[regexp -nocase {^\.subckt\s+bias_gen\s} $line]} {
            set inside 1
        } elseif {$inside && [regexp -nocase {^\.ends} $line]} {
            if {$moved == 0} {
                error "no transistor in bias_gen has its drain on vbp"
            }
            lappend result "VSERVO vbp vbp_drive dc 0 ac 0" "ISERVO 0 vbp dc 0 ac 0"
            set inside 0
        } elseif {$inside && [regexp {^(X\S+)\s+vbp\s+(.*sky130_fd_pr__[np]fet.*)$} $line -> name rest]} {
            set line "$name vbp_drive $rest"
            incr moved
        }
        lappend result $line
    }
    if {$moved == 0} {
        error "bias_gen is missing from [file tail $source]"
    }
    set handle [open $target w]
    puts $handle [join $result \n]
    close $handle
    return $moved
}

if {[catch {
    set probed [file join [bench::setting DIR] servo_cells.spice]
    probed_netlist [bench::setting NETLIST] $probed
    set ::env(SIGNOFF_NETLIST) $probed

    set control {unset wr_vecnames
unset wr_singlescale
op
alter @v.xf.xb.vservo[acmag] = 1
ac dec 40 100 1g
wrdata servo_voltage.txt v(xf.vbp) i(v.xf.xb.vservo)
alter @v.xf.xb.vservo[acmag] = 0
destroy all
alter @i.xf.xb.iservo[acmag] = 1
ac dec 40 100 1g
wrdata servo_current.txt v(xf.vbp) i(v.xf.xb.vservo)}
    bench::run servo {code 12} $control

    set dir [bench::setting DIR]
    set margin [measure::probe_margin [file join $dir servo_voltage.txt] [file join $dir servo_current.txt]]
} message]} {
    fail $message
}

bench::figure servo_pm_deg [dict get $margin pm_deg]
bench::figure servo_unity_hz [dict get $margin f_unity]
