# model: the real-number model against the transistors, IRR at 2 MHz and over the band after trim
source [file join [file dirname [info script]] common.tcl]
source [file join $bench::root lib model.tcl]

set f0 2e6
set omega [expr {2 * acos(-1) * $f0}]
set integrators [model::integrators]
proc node {integrator} { string map {. ""} $integrator }

# Trim and the transistors' IRR at 2 MHz, on the whole filter

set code [bench::trim]
set transistors [bench::irr_min irr2 $code $f0 $f0 1]

# and over the band, I and Q apart
set fmin 1.5e6
set fmax 2.5e6
set points 101
set transistors_response [bench::irr_response irr_band $code $fmin $fmax $points]
set transistors_band [model::irr_apart $transistors_response $fmin $fmax]

# RL from the integrator's segments, with its ends at vcm

set vdd [bench::vdd]
set text "* loss resistor\n"
append text ".include [bench::setting HEADER]\n.include [bench::setting NETLIST]\n"
append text "VDD vdd 0 $vdd\nXB vbn vbp vcm 0 vdd 0 bias_gen\n"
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
set rl [model::loss_resistance [lindex $rows 0]]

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

# Currents that the holding sources put into each node, per drive
set pairs [lmap integrator $integrators {node $integrator}]
set into [dict create]
dict for {drive sources} $drives {
    set rows [bench::table drive_$drive.txt [expr {1 + 2 * [llength $saves]}]]
    if {[llength $rows] != 1} {
        error "sections deck gave [llength $rows] points for drive $drive"
    }
    dict set into $drive [model::held_currents [lindex $rows 0] $pairs]
}

set params [dict create f0_hz $f0]
foreach section {1 2 3} {
    foreach line {i q} {
        set integrator s$section.$line
        set other s$section[expr {$line eq "i" ? "q" : "i"}]
        if {$section == 1} {
            set feeder m$line
        } else {
            set feeder s[expr {$section - 1}]$line
        }
        set values [model::integrator $into s$section$line $line $other $feeder $omega $rl]
        dict for {name value} $values {
            dict set params $integrator.$name $value
        }
    }
}

# The model at the same corner

set file [file join [bench::setting DIR] model_params.txt]
model::write_params $file $params "model bench at [bench::setting CORNER], trim code $code"
set response [model::run $file [file join [bench::setting DIR] model_out.txt] +f_hz=$f0]
set model_irr [model::irr_min $response $f0 $f0]

# Rounded to whole steps per period, the tones would move by up to 1.6 kHz
# at 2.5 MHz, so they stay at the transistors' frequencies.
set response [model::run $file [file join [bench::setting DIR] model_band.txt] \
                  +f_start=$fmin +f_stop=$fmax +f_points=$points +f_exact]
model::same_frequencies [dict get $response freqs] [dict get $transistors_response freqs] 1e-9
set model_band [model::irr_apart $response $fmin $fmax]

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
bench::figure model_band_i_db [dict get $model_band i]
bench::figure model_band_q_db [dict get $model_band q]
bench::figure transistors_band_i_db [dict get $transistors_band i]
bench::figure transistors_band_q_db [dict get $transistors_band q]
bench::figure least_error_db [model::least_error_db $model_band $transistors_band]
set point [model::point_error_db $response $transistors_response $fmin $fmax]
puts stderr [format "model: largest IRR difference on %s at %.3f MHz" \
        [dict get $point line] [expr {[dict get $point f_hz] / 1e6}]]
bench::figure band_error_db [dict get $point error_db]
