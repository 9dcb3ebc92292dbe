# IRR of the model against trim code and unit mismatch (make model-sweep)
#
# tclsh model/sweep.tcl FOLDER reads the model bench's run folders under
# FOLDER/corners (every corner) and FOLDER/samples (the mismatch samples),
# writes its tables into FOLDER and doc/model_sweep.rst.

source [file join [file dirname [file normalize [info script]]] .. lib model.tcl]

set folder [file normalize [lindex $argv 0]]
if {$folder eq "" || ![file isdirectory $folder]} {
    puts stderr "usage: tclsh model/sweep.tcl FOLDER (no folder '$folder')"
    exit 1
}
set corners {tt ss_hot ss_cold ff_cold ss_hot_low}
set sample_corner ss_hot
set draws 100
set fmin 1.5e6
set fmax 2.5e6
set points 21
set work [file join $folder work]
file mkdir $work

proc run_folder {part bench corner} {
    global folder
    set run [file join $folder $part spec $bench $corner]
    if {![file isdirectory $run]} {
        error "no run folder $run"
    }
    return $run
}

proc figures {run} {
    set handle [open [file join $run command.log] r]
    set text [read $handle]
    close $handle
    set result [dict create]
    foreach line [split $text \n] {
        if {[regexp {^(\w+) = (\S+)$} $line -> name value]} {
            dict set result $name $value
        }
    }
    return $result
}

# IRR of one parameter set over the band, and at 2 MHz
proc irr_of {params tag} {
    global work fmin fmax points
    set file [file join $work $tag.txt]
    model::write_params $file $params "model sweep: $tag"
    set response [model::run $file [file join $work $tag.out] \
        +f_start=$fmin +f_stop=$fmax +f_points=$points]
    return [list [model::irr_min $response $fmin $fmax] [model::irr_min $response 2e6 2e6]]
}

proc read_codes {corner} {
    set codes [dict create]
    foreach row [measure::read_table [file join [run_folder corners model_codes $corner] codes.txt] 4 1] {
        lassign $row code cp cn conductance
        dict set codes [expr {int($code)}] [list $cp $cn $conductance]
    }
    return $codes
}

# A parameter set moved from one trim code to another: every node takes the
# step of the first I pair's load between the two codes
proc at_code {params codes from to} {
    lassign [dict get $codes $from] cp0 cn0 g0
    lassign [dict get $codes $to] cp cn conductance
    foreach integrator [model::integrators] {
        dict set params $integrator.cp [expr {[dict get $params $integrator.cp] + $cp - $cp0}]
        dict set params $integrator.cn [expr {[dict get $params $integrator.cn] + $cn - $cn0}]
        foreach unit {gi gc1 gc2} {
            dict set params $integrator.$unit.go \
                [expr {[dict get $params $integrator.$unit.go] + ($conductance - $g0) / 3.0}]
        }
    }
    return $params
}

proc stats {values} {
    set sorted [lsort -real $values]
    set count [llength $sorted]
    set median [lindex $sorted [expr {$count / 2}]]
    set tenth [lindex $sorted [expr {$count / 10}]]
    return [list [lindex $sorted 0] $tenth $median]
}

# Trim code at each corner
#
# Only the capacitance and conductance of the nodes move with the code. The
# first I pair's load at every code (bench model_codes) shifts every node
# by the same step from the trimmed code's values.

set trim_rows {}
foreach corner $corners {
    set run [run_folder corners model $corner]
    set base [model::read_params [file join $run model_params.txt]]
    set bench [figures $run]
    set trimmed [dict get $bench trim_code]
    set codes [read_codes $corner]
    set handle [open [file join $folder trim_$corner.txt] w]
    puts $handle "# code irr_min_db irr_2mhz_db, model at $corner, trimmed code $trimmed"
    set best ""
    for {set code 0} {$code < 32} {incr code} {
        set params [at_code $base $codes $trimmed $code]
        lassign [irr_of $params trim_${corner}_$code] band at2
        puts $handle [format "%d %.4f %.4f" $code $band $at2]
        set trim_band($corner,$code) $band
        if {$code == $trimmed} {
            set at_trim $band
        }
        if {$best eq "" || $band > [lindex $best 1]} {
            set best [list $code $band]
        }
    }
    close $handle
    lappend trim_rows [list $corner $trimmed $at_trim {*}$best]
    puts "trim $corner: code $trimmed gives [format %.2f $at_trim] dB, best code [lindex $best 0] gives [format %.2f [lindex $best 1]] dB"
}

# Mismatch samples at one corner: the model on each sample's own
# parameters, beside the transistors

set nominal_run [run_folder corners model $sample_corner]
set nominal [model::read_params [file join $nominal_run model_params.txt]]
set nominal_code [dict get [figures $nominal_run] trim_code]
set sample_codes [read_codes $sample_corner]
set transistor_band [dict create]
set values [file normalize [file join $folder .. signoff invif spec values.csv]]
if {[file exists $values]} {
    set handle [open $values r]
    foreach line [split [read $handle] \n] {
        if {[regexp "^irr_mismatch,$sample_corner sample (\\d+),(\[^,\]+)," $line -> sample value]} {
            dict set transistor_band $sample $value
        }
    }
    close $handle
}

set sample_rows {}
set deviations [dict create]
for {set sample 1} {$sample <= 10} {incr sample} {
    set run [run_folder samples model ${sample_corner}_sample_$sample]
    set params [model::read_params [file join $run model_params.txt]]
    set bench [figures $run]
    lassign [irr_of $params sample_$sample] band at2
    set measured [expr {[dict exists $transistor_band $sample] ? [dict get $transistor_band $sample] : "not read"}]
    lappend sample_rows [list $sample [dict get $bench trim_code] $at2 \
        [dict get $bench transistors_irr_2mhz_db] $band $measured]
    set samples($sample) $params

    # A sample may trim to another code; its spreads are taken against the
    # nominal parameters at that code
    set reference [at_code $nominal $sample_codes $nominal_code [dict get $bench trim_code]]
    set references($sample) $reference
    # A shift that every unit of a sample shares (its bias draw) moves the
    # centre, which the trim takes out, and leaves I and Q balanced. Only
    # each unit's departure from its sample's mean is unit mismatch.
    set shifts [dict create]
    foreach integrator [model::integrators] {
        foreach unit {gi gc1} {
            dict lappend shifts gm_$unit [expr {[dict get $params $integrator.$unit.gm] / [dict get $reference $integrator.$unit.gm] - 1}]
            dict lappend shifts phase_$unit [expr {[dict get $params $integrator.$unit.phase_deg] - [dict get $reference $integrator.$unit.phase_deg]}]
        }
        foreach side {cp cn} {
            dict lappend shifts $side [expr {[dict get $params $integrator.$side] / [dict get $reference $integrator.$side] - 1}]
        }
        dict lappend shifts go [expr {[dict get $params $integrator.gi.go] / [dict get $reference $integrator.gi.go] - 1}]
    }
    dict for {name list} $shifts {
        set mean [expr {[tcl::mathop::+ {*}$list] / [llength $list]}]
        foreach value $list {
            dict lappend deviations $name [expr {$value - $mean}]
        }
    }
}

# One sigma of each spread
set spreads [dict create]
dict for {name list} $deviations {
    set sum 0.0
    foreach value $list {
        set sum [expr {$sum + $value * $value}]
    }
    dict set spreads $name [expr {sqrt($sum / [llength $list])}]
}

# Node capacitance in two parts
#
# On the ten samples at ss_hot (signoff sim of the model bench with
# --samples 10, 2026-12-22) each node's cp and cn deviations correlated at
# -0.999: a common part of 0.53 %, which the differential response does
# not see, and a differential part of 0.0135 %. Drawn apart with one pooled
# spread they put the least draws too low, so each part is drawn with its
# own spread and the samples' correlation between the two.
set node_spreads [model::pair_spreads [dict get $deviations cp] [dict get $deviations cn]]
dict for {name value} $node_spreads {
    dict set spreads c_$name $value
}

set handle [open [file join $folder spreads.txt] w]
dict for {name sigma} $spreads {
    puts $handle [format "%s %.6g" $name $sigma]
}
close $handle

# The worst sample's cost, one group at a time: each integrator's input
# unit, its coupling pair and its nodes are set back to the nominal values
set worst [lindex [lsort -real -index 4 $sample_rows] 0]
set worst_sample [lindex $worst 0]
set worst_params $samples($worst_sample)
set groups [dict create]
foreach integrator [model::integrators] {
    dict set groups "$integrator input unit" [list $integrator.gi.gm $integrator.gi.phase_deg]
    dict set groups "$integrator coupling pair" [list $integrator.gc1.gm $integrator.gc1.phase_deg $integrator.gc2.gm $integrator.gc2.phase_deg]
    dict set groups "$integrator nodes" [list $integrator.cp $integrator.cn $integrator.gi.go $integrator.gc1.go $integrator.gc2.go]
}
set cost_rows {}
dict for {group names} $groups {
    set params $worst_params
    foreach name $names {
        dict set params $name [dict get $references($worst_sample) $name]
    }
    lassign [irr_of $params "restore [string map {" " _ . _} $group]"] band at2
    lappend cost_rows [list $group [expr {$band - [lindex $worst 4]}]]
}
set cost_rows [lsort -real -decreasing -index 1 $cost_rows]

# Random draws at every corner with the sampled spreads
expr {srand(20261222)}
set draw_rows {}
foreach corner $corners {
    set base [model::read_params [file join [run_folder corners model $corner] model_params.txt]]
    set handle [open [file join $folder draws_$corner.txt] w]
    puts $handle "# draw irr_min_db, model at $corner with the spreads of spreads.txt"
    set results {}
    for {set draw 1} {$draw <= $draws} {incr draw} {
        set params $base
        foreach integrator [model::integrators] {
            foreach unit {gi gc1 gc2} {
                # The samples give the coupling pair's sum and each node's
                # conductance shared by three units, so one unit's own
                # spread is sqrt(2) or sqrt(3) times theirs.
                if {$unit eq "gi"} {
                    set kind gi
                    set share 1.0
                } else {
                    set kind gc1
                    set share [expr {sqrt(2.0)}]
                }
                dict set params $integrator.$unit.gm [expr {[dict get $base $integrator.$unit.gm] * (1 + $share * [dict get $spreads gm_$kind] * [model::gauss])}]
                dict set params $integrator.$unit.phase_deg [expr {[dict get $base $integrator.$unit.phase_deg] + $share * [dict get $spreads phase_$kind] * [model::gauss]}]
                dict set params $integrator.$unit.go [expr {max(0.0, [dict get $base $integrator.$unit.go] * (1 + sqrt(3.0) * [dict get $spreads go] * [model::gauss]))}]
            }
            foreach side {cp cn} deviation [model::pair_draw $node_spreads] {
                dict set params $integrator.$side [expr {[dict get $base $integrator.$side] * (1 + $deviation)}]
            }
        }
        set band [lindex [irr_of $params draw_${corner}] 0]
        puts $handle [format "%d %.4f" $draw $band]
        lappend results $band
    }
    close $handle
    set below25 0
    set below30 0
    foreach value $results {
        if {$value < 25} { incr below25 }
        if {$value < 30} { incr below30 }
    }
    lappend draw_rows [list $corner {*}[stats $results] $below25 $below30]
    set sorted($corner) [lsort -real $results]
    puts "draws $corner: least [format %.2f [lindex [stats $results] 0]] dB, $below30 of $draws below 30 dB"
}

# Plot data: every corner side by side
set handle [open [file join $folder trim_all.txt] w]
puts $handle "# code $corners"
for {set code 0} {$code < 32} {incr code} {
    puts $handle "$code [lmap corner $corners {format %.4f $trim_band($corner,$code)}]"
}
close $handle
set handle [open [file join $folder draws_sorted.txt] w]
puts $handle "# share_of_draws $corners"
for {set index 0} {$index < $draws} {incr index} {
    puts $handle "[expr {($index + 1.0) / $draws}] [lmap corner $corners {lindex $sorted($corner) $index}]"
}
close $handle
set model_sorted [lsort -real [lmap row $sample_rows {lindex $row 4}]]
set measured_sorted [lsort -real [lmap row $sample_rows {lindex $row 5}]]
set handle [open [file join $folder samples.txt] w]
puts $handle "# share_of_samples model_band_db transistors_band_db, each sorted, $sample_corner"
for {set index 0} {$index < [llength $sample_rows]} {incr index} {
    set measured [lindex $measured_sorted $index]
    puts $handle "[expr {($index + 1.0) / [llength $sample_rows]}] [lindex $model_sorted $index]\
        [expr {[string is double -strict $measured] ? $measured : "NaN"}]"
}
close $handle

# The record
set stamp [clock format [clock seconds] -format "%Y-%m-%d %H:%M UTC" -gmt 1]
set handle [open [file join [file dirname [info script]] .. doc model_sweep.rst] w]
puts $handle "Generated by model/sweep.tcl (``make model-sweep``) on $stamp from the run folders in\n``build/[file tail $folder]``. The model bench ran at every corner and on ten mismatch samples at\n$sample_corner, with its parameters from the extracted section.\n"
puts $handle "IRR against trim code\n~~~~~~~~~~~~~~~~~~~~~\n"
puts $handle "Least IRR of the model from 1.5 to 2.5 MHz at the code that the transistors' trim picked, and the best code of the sweep.\n"
puts $handle ".. list-table::\n   :header-rows: 1\n\n   * - Corner\n     - Trimmed code\n     - IRR at it (dB)\n     - Best code\n     - IRR at it (dB)"
foreach row $trim_rows {
    lassign $row corner trimmed at_trim best_code best_band
    puts $handle "   * - $corner\n     - $trimmed\n     - [format %.2f $at_trim]\n     - $best_code\n     - [format %.2f $best_band]"
}
puts $handle "\nMismatch samples at $sample_corner\n~~~~~~~~~~~~~~~~~~~~~~~~~~[string repeat ~ [string length $sample_corner]]\n"
puts $handle "Each sample's parameters come from the extracted sections with that sample's draw. The transistors' least IRR is the irr_mismatch row of the last sign-off run, where it was read.\n"
puts $handle ".. list-table::\n   :header-rows: 1\n\n   * - Sample\n     - Trim code\n     - Model at 2 MHz (dB)\n     - Transistors at 2 MHz (dB)\n     - Model, least 1.5 to 2.5 MHz (dB)\n     - Transistors, least 1.5 to 2.5 MHz (dB)"
foreach row $sample_rows {
    lassign $row sample code at2 measured2 band measured
    if {$measured ne "not read"} {
        set measured [format %.2f $measured]
    }
    puts $handle "   * - $sample\n     - $code\n     - [format %.2f $at2]\n     - [format %.2f $measured2]\n     - [format %.2f $band]\n     - $measured"
}
puts $handle "\nSpreads (one sigma of the units and nodes about their own sample's mean): Gm of an input unit [format %.3f [expr {100 * [dict get $spreads gm_gi]}]] %, of a coupling pair [format %.3f [expr {100 * [dict get $spreads gm_gc1]}]] %, node capacitance [format %.4f [expr {100 * [dict get $spreads c_differential]}]] % in its differential part (p + n)/2 and [format %.3f [expr {100 * [dict get $spreads c_common]}]] % in its common part (p - n)/2, which the model does not see (the parts correlate at [format %.2f [dict get $spreads c_correlation]], so p and n at [format %.4f [dict get $spreads c_correlation_pn]]), excess phase [format %.3f [dict get $spreads phase_gi]] and [format %.3f [dict get $spreads phase_gc1]] degrees, output conductance [format %.2f [expr {100 * [dict get $spreads go]}]] %.\n"
puts $handle "Sample $worst_sample is the worst. Setting one group back to its nominal value gains this much least IRR:\n"
puts $handle ".. list-table::\n   :header-rows: 1\n\n   * - Group set back\n     - Gain (dB)"
foreach row $cost_rows {
    puts $handle "   * - [lindex $row 0]\n     - [format %+.2f [lindex $row 1]]"
}
puts $handle "\nIRR against unit mismatch\n~~~~~~~~~~~~~~~~~~~~~~~~~\n"
puts $handle "$draws random draws at each corner with the spreads above (fixed seed), least IRR from 1.5 to 2.5 MHz. Each node's p and n capacitance is drawn as a differential and a common part with the spreads and correlation of the samples. The records up to that of 2026-12-22 16:18 UTC drew p and n apart, each with one pooled spread, which put the least draws too low (design notes, Node capacitance in two parts).\n"
puts $handle ".. list-table::\n   :header-rows: 1\n\n   * - Corner\n     - Least (dB)\n     - Tenth percentile (dB)\n     - Median (dB)\n     - Below 25 dB\n     - Below 30 dB"
foreach row $draw_rows {
    lassign $row corner least tenth median below25 below30
    puts $handle "   * - $corner\n     - [format %.2f $least]\n     - [format %.2f $tenth]\n     - [format %.2f $median]\n     - $below25 of $draws\n     - $below30 of $draws"
}
close $handle
puts "wrote doc/model_sweep.rst"

set handle [open [file join $folder titles.gp] w]
puts $handle "trim_title = \"Least IRR from 1.5 to 2.5 MHz against trim code, model\\nparameters from the extracted section, make model-sweep of $stamp\""
puts $handle "mismatch_title = \"Least IRR from 1.5 to 2.5 MHz under unit mismatch, model\\n$draws draws at each corner, make model-sweep of $stamp\""
close $handle
