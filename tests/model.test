# Real-number model against the closed-form section response

source [file join [file dirname [file normalize [info script]]] cases common.tcl]
source [file join $root lib model.tcl]

set model [file join $root build model invif_tb]
set scratch [scratch_directory model]
set pi [expr {acos(-1.0)}]
set runs 0

# Model runs

# Returns the testbench's stdout; the rows land in the file named by out
proc run_model {case out args} {
    global model cases
    exec $model +params=[file join $cases $case] +out=$out {*}$args 2>@1
}

# Rows of {f pos_i pos_q neg_i neg_q}, each phasor a {re im} pair
proc read_response {file} {
    set response [model::read_response $file]
    lmap f [dict get $response freqs] pos_i [dict get $response posI] pos_q [dict get $response posQ] \
        neg_i [dict get $response negI] neg_q [dict get $response negQ] {
        list $f $pos_i $pos_q $neg_i $neg_q
    }
}

proc response {case args} {
    global scratch runs
    set out [file join $scratch "[file rootname $case]_[incr runs].txt"]
    run_model $case $out {*}$args
    read_response $out
}

# Exit status and the fatal message of a run that should fail
proc failure {args} {
    global model scratch
    set status [catch {exec $model +out=[file join $scratch failed.txt] {*}$args 2>@1} output]
    if {$status == 0} {
        return "exit 0"
    }
    if {[lindex $::errorCode 0] ne "CHILDSTATUS" || [lindex $::errorCode 2] == 0} {
        return "no exit status: $::errorCode"
    }
    set message [lsearch -inline -glob [split $output \n] "*%Fatal*"]
    return "exit [lindex $::errorCode 2]: $message"
}

proc failure_on {case args} {
    global cases
    failure +params=[file join $cases $case] {*}$args
}

# Line of the last entry for a name in a case file
proc line_of {case name} {
    global cases
    set channel [open [file join $cases $case] r]
    set lines [split [read $channel] \n]
    close $channel
    set found ""
    set number 0
    foreach line $lines {
        incr number
        if {[lindex $line 0] eq $name} {
            set found $number
        }
    }
    return $found
}

# Case files and the section equations

proc read_case {case} {
    global cases
    model::read_params [file join $cases $case]
}

proc unit_g {parameters unit} {
    global pi
    set phase [expr {[dict get $parameters $unit.phase_deg] * $pi / 180.0}]
    expr {[dict get $parameters $unit.gm] * cos($phase)}
}

proc unit_tau {parameters unit} {
    global pi
    set phase [expr {[dict get $parameters $unit.phase_deg] * $pi / 180.0}]
    expr {tan($phase) / (2.0 * $pi * [dict get $parameters f0_hz])}
}

# gi, tau_gi, Gc, tauc, GL and C of one integrator, such as s1.i
proc integrator {parameters prefix} {
    set gi [unit_g $parameters $prefix.gi]
    set gc1 [unit_g $parameters $prefix.gc1]
    set gc2 [unit_g $parameters $prefix.gc2]
    set gc [expr {$gc1 + $gc2}]
    set tauc [expr {($gc1 * [unit_tau $parameters $prefix.gc1] + $gc2 * [unit_tau $parameters $prefix.gc2]) / $gc}]
    set gl [expr {1.0 / [dict get $parameters $prefix.rl] + [dict get $parameters $prefix.gi.go]
                  + [dict get $parameters $prefix.gc1.go] + [dict get $parameters $prefix.gc2.go]}]
    set c [expr {([dict get $parameters $prefix.cp] + [dict get $parameters $prefix.cn]) / 4.0}]
    dict create gi $gi tau [unit_tau $parameters $prefix.gi] gc $gc tauc $tauc gl $gl c $c
}

# Solves (jwM - A0) Y = U for one section, with x a pair of input phasors
proc section_response {parameters section f x} {
    global pi
    set w [expr {2.0 * $pi * $f}]
    set i [integrator $parameters s$section.i]
    set q [integrator $parameters s$section.q]
    dict with i {
        set k11 [list $gl [expr {$w * $c}]]
        set k12 [list $gc [expr {-$w * $gc * $tauc}]]
        set ui [measure::cmul [list $gi [expr {-$w * $gi * $tau}]] [lindex $x 0]]
    }
    dict with q {
        set k21 [list [expr {-$gc}] [expr {$w * $gc * $tauc}]]
        set k22 [list $gl [expr {$w * $c}]]
        set uq [measure::cmul [list $gi [expr {-$w * $gi * $tau}]] [lindex $x 1]]
    }
    set det [measure::csub [measure::cmul $k11 $k22] [measure::cmul $k12 $k21]]
    set yi [measure::cdiv [measure::csub [measure::cmul $k22 $ui] [measure::cmul $k12 $uq]] $det]
    set yq [measure::cdiv [measure::csub [measure::cmul $k11 $uq] [measure::cmul $k21 $ui]] $det]
    list $yi $yq
}

# {pos_i pos_q neg_i neg_q} after the given number of sections
proc closed_form {parameters sections f} {
    set positive {{1.0 0.0} {0.0 -1.0}}
    set negative {{1.0 0.0} {0.0 1.0}}
    for {set section 1} {$section <= $sections} {incr section} {
        set positive [section_response $parameters $section $f $positive]
        set negative [section_response $parameters $section $f $negative]
    }
    concat $positive $negative
}

# Magnitude error in percent and phase error in degrees of each phasor
proc phasor_errors {model expected} {
    set errors {}
    foreach got $model want $expected {
        lappend errors [measure::error_pct [measure::cmag $got] [measure::cmag $want]]
        set phase [expr {[measure::cphase_deg $got] - [measure::cphase_deg $want]}]
        lappend errors [expr {$phase - 360.0 * round($phase / 360.0)}]
    }
    return $errors
}

# Discriminant m^2 - det(A) of A = M^-1 A0 for one section
proc discriminant {parameters section} {
    set i [integrator $parameters s$section.i]
    set q [integrator $parameters s$section.q]
    set m11 [dict get $i c]
    set m12 [expr {-[dict get $i gc] * [dict get $i tauc]}]
    set m21 [expr {[dict get $q gc] * [dict get $q tauc]}]
    set m22 [dict get $q c]
    set a11 [expr {-[dict get $i gl]}]
    set a12 [expr {-[dict get $i gc]}]
    set a21 [dict get $q gc]
    set a22 [expr {-[dict get $q gl]}]
    set det_m [expr {$m11 * $m22 - $m12 * $m21}]
    set trace [expr {($m22 * $a11 - $m12 * $a21 - $m21 * $a12 + $m11 * $a22) / $det_m}]
    set det [expr {($a11 * $a22 - $a12 * $a21) / $det_m}]
    expr {($trace / 2.0) ** 2 - $det}
}

proc irr_pair {row} {
    lassign $row f pos_i pos_q neg_i neg_q
    list [measure::irr_db $pos_i $neg_i] [measure::irr_db $pos_q $neg_q]
}

# Build and interface

test model-1.1 {the testbench is built} -body {
    file executable $model
} -result 1

test model-1.2 {the tone moves to a whole number of steps, under a header} -body {
    set out [file join $scratch tone.txt]
    run_model model_nominal.txt $out +f_hz=1.7e6
    set channel [open $out r]
    set header [gets $channel]
    close $channel
    set steps [expr {round(1.0 / (1.7e6 * 0.5e-9))}]
    set f [lindex [read_response $out] 0 0]
    list $header [expr {abs($f - 1.0 / ($steps * 0.5e-9)) < 1e-3}]
} -result {{# f_hz pos_i_re pos_i_im pos_q_re pos_q_im neg_i_re neg_i_im neg_q_re neg_q_im} 1}

test model-1.3 {with +f_exact the tone stays at the asked frequency, between whole steps} -body {
    set parameters [read_case model_mismatch.txt]
    set row [lindex [response model_mismatch.txt +sections=3 +f_hz=2.36e6 +f_exact] 0]
    list [expr {[lindex $row 0] / 2.36e6 - 1.0}] \
        {*}[phasor_errors [lrange $row 1 4] [closed_form $parameters 3 2.36e6]]
} -match near -result {{0 0 0 0 0 0 0 0 0} 1e-3}

test model-1.4 {a sweep with +f_exact holds its asked points} -body {
    set rows [response model_nominal.txt +sections=1 +f_start=1.5e6 +f_stop=2.5e6 +f_points=101 +f_exact]
    set worst 0.0
    set index 0
    foreach row $rows {
        set asked [expr {1.5e6 + 1e4 * $index}]
        set worst [expr {max($worst, abs([lindex $row 0] / $asked - 1.0))}]
        incr index
    }
    list [llength $rows] $worst
} -match near -result {{101 0} 1e-9}

# One section, no mismatch and no excess phase

proc nominal_sweep {} {
    global nominal_sweep
    if {![info exists nominal_sweep]} {
        set nominal_sweep [response model_nominal.txt +sections=1 +f_start=0.8e6 +f_stop=3.2e6 +f_points=121]
    }
    return $nominal_sweep
}

proc nominal_section {} {
    global pi
    set i [integrator [read_case model_nominal.txt] s1.i]
    dict with i {
        dict create fc [expr {$gc / (2.0 * $pi * $c)}] width [expr {2.0 * $gl / (2.0 * $pi * $c)}] \
            gain [expr {$gi / $gl}] gi $gi gl $gl c $c gc $gc
    }
}

proc positive_magnitudes {rows} {
    lmap row $rows {measure::cmag [lindex $row 1]}
}

test model-2.1 {positive-sequence centre is Gc/(2 pi C)} -body {
    set rows [nominal_sweep]
    set fc [measure::fc_mid [lmap row $rows {lindex $row 0}] [positive_magnitudes $rows]]
    measure::error_pct $fc [dict get [nominal_section] fc]
} -match near -result {0.0 0.5}

test model-2.2 {positive-sequence -3 dB width is 2 GL/(2 pi C)} -body {
    set rows [nominal_sweep]
    lassign [measure::edges_3db [lmap row $rows {lindex $row 0}] [positive_magnitudes $rows]] low high
    measure::error_pct [expr {$high - $low}] [dict get [nominal_section] width]
} -match near -result {0.0 0.5}

test model-2.3 {peak gain is Gi/GL} -body {
    set peak [tcl::mathfunc::max {*}[positive_magnitudes [nominal_sweep]]]
    expr {[measure::db $peak] - [measure::db [dict get [nominal_section] gain]]}
} -match near -result {0.0 0.1}

test model-2.4 {negative sequence sees Gi/(GL + j(w + wc)C)} -body {
    set row [lindex [response model_nominal.txt +sections=1 +f_hz=1.5e6] 0]
    set w [expr {2.0 * $pi * [lindex $row 0]}]
    set section [nominal_section]
    dict with section {
        set expected [measure::cmag [measure::cdiv [list $gi 0.0] [list $gl [expr {$w * $c + $gc}]]]]
    }
    list [expr {[measure::db [measure::cmag [lindex $row 3]]] - [measure::db $expected]}] \
        [expr {[measure::db [measure::cmag [lindex $row 4]]] - [measure::db $expected]}]
} -match near -result {{0.0 0.0} 0.1}

# Mismatch and excess phase against the 2x2 solve

test model-3.1 {one section with excess phase matches the closed form at f0} -body {
    set parameters [read_case model_mismatch.txt]
    set row [lindex [response model_mismatch.txt +sections=1 +f_hz=[dict get $parameters f0_hz]] 0]
    phasor_errors [lrange $row 1 4] [closed_form $parameters 1 [lindex $row 0]]
} -match near -result {{0 0 0 0 0 0 0 0} 0.1}

test model-3.2 {three different sections match the chained closed form} -body {
    set parameters [read_case model_mismatch.txt]
    set row [lindex [response model_mismatch.txt +sections=3 +f_hz=2.3e6] 0]
    phasor_errors [lrange $row 1 4] [closed_form $parameters 3 [lindex $row 0]]
} -match near -result {{0 0 0 0 0 0 0 0} 0.1}

test model-3.4 {units that lead match the chained closed form} -body {
    set parameters [read_case model_lead.txt]
    set row [lindex [response model_lead.txt +sections=3 +f_hz=2e6] 0]
    phasor_errors [lrange $row 1 4] [closed_form $parameters 3 [lindex $row 0]]
} -match near -result {{0 0 0 0 0 0 0 0} 0.1}

test model-3.3 {a section with two real poles matches the closed form} -body {
    set parameters [read_case model_real_poles.txt]
    set row [lindex [response model_real_poles.txt +sections=1 +f_hz=1.0e6] 0]
    list [expr {[discriminant $parameters 1] > 0.0}] \
        {*}[phasor_errors [lrange $row 1 4] [closed_form $parameters 1 [lindex $row 0]]]
} -match near -result {{1 0 0 0 0 0 0 0 0} 0.1}

# Swapped inputs

# The swap drives (sin, cos) where the positive sequence drives (cos, sin).
# Against cos(wt) that is -j times the negative-sequence drive (cos, -sin), so
# each swapped positive-sequence phasor is the unswapped negative-sequence
# phasor of the same output (I from I, Q from Q) turned by -90 degrees, and
# each swapped negative-sequence phasor is the positive one turned by +90.
test model-4.1 {swapping I and Q mirrors the response} -body {
    set straight [lindex [response model_mismatch.txt +f_hz=2e6] 0]
    set swapped [lindex [response model_mismatch.txt +f_hz=2e6 +swap_iq] 0]
    set expected {}
    foreach from [lrange $straight 3 4] {
        lappend expected [measure::cmul {0.0 -1.0} $from]
    }
    foreach from [lrange $straight 1 2] {
        lappend expected [measure::cmul {0.0 1.0} $from]
    }
    lmap got [lrange $swapped 1 4] want $expected {
        expr {[measure::cmag [measure::csub $got $want]] / [measure::cmag $want]}
    }
} -match near -result {{0 0 0 0} 1e-6}

# Cascade

test model-5.1 {three identical sections give three times the IRR in dB} -body {
    set one [irr_pair [lindex [response model_identical.txt +sections=1 +f_hz=2e6] 0]]
    set three [irr_pair [lindex [response model_identical.txt +sections=3 +f_hz=2e6] 0]]
    lmap single $one cascade $three {expr {$cascade - 3.0 * $single}}
} -match near -result {{0.0 0.0} 0.05}

# Inputs that must stop the testbench

test model-6.1 {missing parameter file} -body {
    failure +params=[file join $scratch no_such_file.txt]
} -match glob -result {exit [1-9]*: *cannot open parameter file*no_such_file.txt*}

test model-6.2 {missing name} -body {
    failure_on model_missing_name.txt
} -match glob -result {exit [1-9]*: *has no value for: s2.q.gc2.go}

test model-6.3 {duplicate name} -body {
    failure_on model_duplicate_name.txt
} -match glob -result "exit \[1-9\]*: *line [line_of model_duplicate_name.txt s1.i.rl]:\
    duplicate name 's1.i.rl' (first on line [expr {[line_of model_duplicate_name.txt s1.i.rl] - 1}])"

test model-6.4 {value with a trailing character} -body {
    failure_on model_garbled_suffix.txt
} -match glob -result "exit \[1-9\]*: *line [line_of model_garbled_suffix.txt s2.i.gc1.gm]:\
    value of 's2.i.gc1.gm' is not a number: '5.0e-5x'"

test model-6.5 {value that is a word} -body {
    failure_on model_garbled_word.txt
} -match glob -result "exit \[1-9\]*: *line [line_of model_garbled_word.txt s3.q.cp]:\
    value of 's3.q.cp' is not a number: 'abc'"

test model-6.6 {unknown name} -body {
    failure_on model_unknown_name.txt
} -match glob -result "exit \[1-9\]*: *line [line_of model_unknown_name.txt s1.q.gc3.gm]:\
    unknown name 's1.q.gc3.gm'"

test model-6.7 {excess phase at 45 degrees is out of range} -body {
    failure_on model_out_of_range.txt
} -match glob -result "exit \[1-9\]*: *line [line_of model_out_of_range.txt s3.i.gi.phase_deg]:\
    s3.i.gi.phase_deg = 45 must be above -45 and below 45"

test model-6.8 {extra field after the value} -body {
    failure_on model_extra_token.txt
} -match glob -result "exit \[1-9\]*: *line [line_of model_extra_token.txt s1.i.gi.go]:\
    expected 'name value', found 3 fields"

test model-6.9 {section count out of range} -body {
    failure_on model_nominal.txt +sections=4
} -match glob -result {exit [1-9]*: *+sections=4 must be a whole number from 1 to 3}

test model-6.10 {a section with its pole in the right half plane} -body {
    failure_on model_unstable.txt
} -match glob -result {exit [1-9]*: *section 1 is unstable*}

# Settling

proc settle_run {args} {
    global scratch runs
    set out [file join $scratch "settle_[incr runs].txt"]
    set log [run_model model_mismatch.txt $out +f_hz=2e6 {*}$args]
    if {![regexp {settle_periods = (\d+)} $log -> periods]} {
        error "no settle_periods in the testbench output: $log"
    }
    list $periods [irr_pair [lindex [read_response $out] 0]]
}

test model-7.1 {twice the settling count moves the IRR by under 0.001 dB} -body {
    lassign [settle_run] periods irr
    lassign [settle_run +settle_periods=[expr {2 * $periods}]] doubled irr_doubled
    lmap first $irr second $irr_doubled {expr {$second - $first}}
} -match near -result {{0.0 0.0} 0.001}

test model-7.2 {one period of settling is visibly short} -body {
    lassign [settle_run] periods irr
    lassign [settle_run +settle_periods=1] short irr_short
    expr {max(abs([lindex $irr_short 0] - [lindex $irr 0]), abs([lindex $irr_short 1] - [lindex $irr 1])) > 0.001}
} -result 1

file delete -force $scratch
cleanupTests
