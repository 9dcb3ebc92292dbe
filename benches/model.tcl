# model: the real-number model against the transistors, IRR at 2 MHz after trim
source [file join [file dirname [info script]] common.tcl]
source [file join $bench::root lib model.tcl]

set f0 2e6
set omega [expr {2 * acos(-1) * $f0}]
set integrators [model::integrators]
proc node {integrator} { string map {. ""} $integrator }

# Trim and the transistors' IRR at 2 MHz, on the whole filter

set code [bench::trim]
set transistors [bench::irr_min irr2 $code $f0 $f0 1]

# RL from the integrator's segments, with its ends at vcm

set vdd [bench::vdd]
set text "* loss resistor\n"
append text ".include [bench::setting HEADER]\n.include [bench::setting NETLIST]\n"
append text "VDD vdd 0 $vdd\nXB vbn vbp vcm vdd 0 bias_gen\n"
append text "* buffer, so the holding sources draw nothing from the bias\nEHOLD hold 0 vcm 0 1\n"
set segments [model::rl_segments [file join $bench::root netlist integrator.spice]]
foreach line [model::rl_place $segments rp rn ""] {
    append text "$line\n"
}
append text "VRP rp hold dc 0 ac 0.5\nVRN rn hold dc 0 ac 0.5 180\n"
bench::run_deck rl $text "set wr_singlescale\nac lin 1 $f0 $f0\nwrdata rl.txt i(vrp) i(vrn)"
set rows [bench::table rl.txt 5]
if {[llength $rows] != 1} {
    error "rl deck gave [llength $rows] points"
}
lassign [lindex $rows 0] frequency pre pim nre nim
set rl [expr {2.0 / ($nre - $pre)}]

# Units and nodes in place, on the extracted sections
#
# The three sections stand as in invif, with all twelve outputs held at vcm
# through 0 V sources. Each run drives one pair differentially (an
# integrator's outputs, or one of the mixer's inputs), so each source's
# current gives one entry of the sections' admittance matrix at 2 MHz: the
# units' transfer into the pairs they feed, and each node's own load with
# the next section's inputs and every coupling to its neighbours.

set text [bench::held_sections $code]
set saves {}
foreach integrator $integrators {
    set k [node $integrator]
    lappend saves "i(vh${k}p)" "i(vh${k}n)"
}

set drives {}
foreach integrator $integrators {
    set k [node $integrator]
    dict set drives $k [list vh${k}p vh${k}n]
}
dict set drives mi {vmiinp vmiinn}
dict set drives mq {vmqinp vmqinn}
set control "set wr_singlescale\n"
set previous {}
dict for {drive sources} $drives {
    foreach source $previous {
        append control "alter @$source\[acmag\] = 0\n"
    }
    foreach source $sources {
        append control "alter @$source\[acmag\] = 0.5\n"
    }
    append control "ac lin 1 $f0 $f0\nwrdata drive_$drive.txt [join $saves]\n"
    set previous $sources
}
bench::run_deck sections $text $control

# Current that the holding sources put into each node, per 1 V differential
# drive: a source's own current flows from the node into it
dict for {drive sources} $drives {
    set rows [bench::table drive_$drive.txt [expr {1 + 2 * [llength $saves]}]]
    if {[llength $rows] != 1} {
        error "sections deck gave [llength $rows] points for drive $drive"
    }
    set values [lrange [lindex $rows 0] 1 end]
    foreach integrator $integrators {
        set k [node $integrator]
        foreach side {p n} {
            set values [lassign $values re im]
            set into($drive,$k,$side) [list [expr {-2.0 * $re}] [expr {-2.0 * $im}]]
        }
    }
}

# Differential transfer (i_p - i_n)/2 into pair k
proc transfer {drive k} {
    upvar into into
    return [measure::cmul [measure::csub $into($drive,$k,p) $into($drive,$k,n)] {0.25 0.0}]
}

proc set_unit {integrator unit y} {
    upvar params params
    dict set params $integrator.$unit.gm [measure::cmag $y]
    dict set params $integrator.$unit.phase_deg [expr {-[measure::cphase_deg $y]}]
}

set params [dict create f0_hz $f0]
foreach section {1 2 3} {
    foreach line {i q} {
        set integrator s$section.$line
        set k s$section$line
        set other s$section[expr {$line eq "i" ? "q" : "i"}]

        # The units push -Y into the pair. I takes Q crossed, so its units
        # give -Gc and Q's give +Gc; the two coupling units share it.
        set y [transfer $other $k]
        if {$line eq "q"} {
            set y [measure::cmul $y {-1.0 0.0}]
        }
        set y [measure::cmul $y {0.5 0.0}]
        set_unit $integrator gc1 $y
        set_unit $integrator gc2 $y

        if {$section == 1} {
            set feeder m$line
        } else {
            set feeder s[expr {$section - 1}]$line
        }
        set_unit $integrator gi [measure::cmul [transfer $feeder $k] {-1.0 0.0}]

        # Node p sits at +0.5 V and n at -0.5 V
        lassign $into($k,$k,p) pre pim
        lassign $into($k,$k,n) nre nim
        dict set params $integrator.cp [expr {$pim / $omega}]
        dict set params $integrator.cn [expr {-$nim / $omega}]
        set conductance [expr {($pre - $nre) / 4.0}]
        set go [expr {($conductance - 1.0 / $rl) / 3.0}]
        if {$go < 0} {
            error "$integrator: node conductance [format %.4g $conductance] S is below 1/RL"
        }
        dict set params $integrator.rl $rl
        foreach unit {gi gc1 gc2} {
            dict set params $integrator.$unit.go $go
        }
    }
}

# The model at the same corner

set file [file join [bench::setting DIR] model_params.txt]
model::write_params $file $params "model bench at [bench::setting CORNER], trim code $code"
set response [model::run $file [file join [bench::setting DIR] model_out.txt] +f_hz=$f0]
set model_irr [model::irr_min $response $f0 $f0]

set gm {}
set go {}
set rl {}
set c {}
foreach integrator $integrators {
    foreach unit {gi gc1 gc2} {
        lappend gm [dict get $params $integrator.$unit.gm]
        lappend go [dict get $params $integrator.$unit.go]
    }
    lappend rl [dict get $params $integrator.rl]
    lappend c [expr {([dict get $params $integrator.cp] + [dict get $params $integrator.cn]) / 4}]
}
proc average {values} { expr {[tcl::mathop::+ {*}$values] / [llength $values]} }

bench::figure trim_code $code
bench::figure unit_gm_us [expr {1e6 * [average $gm]}]
bench::figure gi_phase_deg [dict get $params s2.i.gi.phase_deg]
bench::figure gc_phase_i_deg [dict get $params s1.i.gc1.phase_deg]
bench::figure gc_phase_q_deg [dict get $params s1.q.gc1.phase_deg]
bench::figure unit_go_us [expr {1e6 * [average $go]}]
bench::figure rl_kohm [expr {1e-3 * [average $rl]}]
bench::figure node_c_pf [expr {1e12 * 2 * [average [lrange $c 0 3]]}]
bench::figure node_c3_pf [expr {1e12 * 2 * [average [lrange $c 4 5]]}]
bench::figure model_irr_2mhz_db $model_irr
bench::figure transistors_irr_2mhz_db $transistors
bench::figure irr_error_db [measure::abs_error_db $model_irr $transistors]
