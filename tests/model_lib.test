# The model's parameter file and loss-resistor helpers

source [file join [file dirname [file normalize [info script]]] cases common.tcl]
source [file join $root lib model.tcl]

set scratch [scratch_directory model_lib]

proc full_set {} {
    set params [dict create]
    foreach name [model::names] {
        dict set params $name 1.0
    }
    return $params
}

test model_lib-1.1 {every name of the testbench, once} -body {
    set names [model::names]
    list [llength $names] [llength [lsort -unique $names]] [lindex $names 0] [lindex $names end]
} -result {73 73 f0_hz s3.q.cn}

test model_lib-1.2 {a parameter set with a name missing is not written} -body {
    set params [dict remove [full_set] s2.q.gc2.phase_deg]
    model::write_params [file join $scratch short.txt] $params "test"
} -returnCodes error -result {model::write_params: no value for s2.q.gc2.phase_deg}

test model_lib-1.3 {a value that is not a number is not written} -body {
    set params [dict replace [full_set] s1.i.rl 21k]
    model::write_params [file join $scratch word.txt] $params "test"
} -returnCodes error -match glob -result {*s1.i.rl*}

test model_lib-1.4 {written and read back} -body {
    set params [dict replace [full_set] s3.i.cp 1.6e-11]
    set file [file join $scratch round.txt]
    model::write_params $file $params "test"
    set back [model::read_params $file]
    list [dict size $back] [dict get $back s3.i.cp]
} -result {73 1.6e-11}

test model_lib-1.5 {reading a file that is not name and value fails} -body {
    set file [file join $scratch three.txt]
    set handle [open $file w]
    puts $handle "s1.i.rl 21000 ohm"
    close $handle
    model::read_params $file
} -returnCodes error -match glob -result {*is not a name and a value}

test model_lib-2.1 {the testbench's header line is skipped} -body {
    set file [file join $scratch one.txt]
    set handle [open $file w]
    puts $handle "# f_hz pos_i_re pos_i_im pos_q_re pos_q_im neg_i_re neg_i_im neg_q_re neg_q_im"
    puts $handle "2e6 1 0 0 -1 0.01 0 0 0.01"
    close $handle
    set response [model::read_response $file]
    list [dict get $response freqs] [model::irr_min $response 2e6 2e6]
} -result {2000000.0 40.0}

test model_lib-2.2 {an output with no points fails} -body {
    set file [file join $scratch empty.txt]
    set handle [open $file w]
    puts $handle "# f_hz pos_i_re pos_i_im pos_q_re pos_q_im neg_i_re neg_i_im neg_q_re neg_q_im"
    close $handle
    model::read_response $file
} -returnCodes error -match glob -result {*holds no data rows}

test model_lib-3.1 {the integrator's RL is four segments from outp to outn} -body {
    set segments [model::rl_segments [file join $root netlist integrator.spice]]
    list [llength $segments] [lindex $segments 0 1] [lindex $segments end 2] [lindex $segments 0 3]
} -result {4 outp outn vss}

test model_lib-3.2 {a chain placed between two nodes keeps its inner nodes apart} -body {
    set segments {{XRL1 outp rl1 vss {sky130_fd_pr__res_high_po W=1.41 L=21.6}}
                  {XRL2 rl1 outn vss {sky130_fd_pr__res_high_po W=1.41 L=21.6}}}
    model::rl_place $segments a b _k
} -result {{XRL1_k a rl1_k 0 sky130_fd_pr__res_high_po W=1.41 L=21.6} {XRL2_k rl1_k b 0 sky130_fd_pr__res_high_po W=1.41 L=21.6}}

test model_lib-3.3 {a netlist with no loss resistor fails} -body {
    model::rl_segments [file join $root netlist complex_section.spice]
} -returnCodes error -match glob -result {*no XRL resistor*}

# Admittance arithmetic on tests/cases/model_admittance.cir

set pi [expr {acos(-1.0)}]
set omega [expr {2.0 * $pi * 2e6}]

# ngspice runs the deck once in the scratch folder; a missing ngspice or a
# failed run is an error in every test that reads it
proc admittance_run {} {
    global admittance scratch cases
    if {[info exists admittance]} {
        return $admittance
    }
    set folder [file join $scratch admittance]
    file mkdir $folder
    set here [pwd]
    cd $folder
    set failed [catch {exec ngspice -b [file join $cases model_admittance.cir] -o run.log 2>@1} result]
    cd $here
    if {$failed} {
        error "ngspice failed on model_admittance.cir: $result"
    }
    set pairs {s1i s1q}
    set into [dict create]
    foreach drive {mi mq s1i s1q} {
        set rows [measure::read_table [file join $folder drive_$drive.txt] 9]
        dict set into $drive [model::held_currents [lindex $rows 0] $pairs]
    }
    set rows [measure::read_table [file join $folder rl.txt] 5]
    set admittance [dict create into $into rl [model::loss_resistance [lindex $rows 0]]]
    return $admittance
}

# A unit of G and jwC planted with a lag (sign -1) or a lead (+1)
proc planted {g c sign} {
    global omega pi
    set b [expr {$omega * $c}]
    dict create gm [expr {hypot($g, $b)}] phase_deg [expr {-$sign * atan2($b, $g) * 180.0 / $pi}]
}

# Relative errors of gm, cp, cn, rl and go, and errors of the phases in degrees
proc integrator_errors {got expected} {
    set errors {}
    foreach name [lsort [dict keys $expected]] {
        set want [dict get $expected $name]
        if {[string match *phase_deg $name]} {
            lappend errors [expr {[dict get $got $name] - $want}]
        } else {
            lappend errors [expr {[dict get $got $name] / $want - 1.0}]
        }
    }
    return $errors
}

proc expected_integrator {gi gc cp cn go} {
    set result [dict create cp $cp cn $cn rl 20e3]
    foreach {unit values} [list gi $gi gc1 $gc gc2 $gc] {
        dict for {name value} $values {
            dict set result $unit.$name $value
        }
        dict set result $unit.go $go
    }
    return $result
}

test model_lib-4.1 {the loss resistor of two 10 kohm segments reads 20 kohm} -body {
    dict get [admittance_run] rl
} -match near -result {20e3 1e-3}

test model_lib-4.2 {I integrator: planted Gm, lag, node capacitance and conductance} -body {
    set run [admittance_run]
    set got [model::integrator [dict get $run into] s1i i s1q mi $omega [dict get $run rl]]
    set expected [expected_integrator [planted 50e-6 80e-15 -1] [planted 30e-6 60e-15 -1] \
                      12e-12 14e-12 [expr {1.0 / (6.0 * 500e3)}]]
    integrator_errors $got $expected
} -match near -result {{0 0 0 0 0 0 0 0 0 0 0 0} 1e-6}

test model_lib-4.3 {an integrator gets every name the testbench reads for it} -body {
    set run [admittance_run]
    set got [model::integrator [dict get $run into] s1i i s1q mi $omega [dict get $run rl]]
    set names [lmap name [model::names] {
        if {![string match s1.i.* $name]} continue
        string range $name 5 end
    }]
    expr {[lsort [dict keys $got]] eq [lsort $names] && [llength $names] == 12}
} -result 1

test model_lib-4.4 {Q integrator: planted Gm, lead, node capacitance and conductance} -body {
    set run [admittance_run]
    set got [model::integrator [dict get $run into] s1q q s1i mq $omega [dict get $run rl]]
    set expected [expected_integrator [planted 40e-6 40e-15 1] [planted 35e-6 30e-15 1] \
                      8e-12 9e-12 [expr {1.0 / (6.0 * 300e3)}]]
    integrator_errors $got $expected
} -match near -result {{0 0 0 0 0 0 0 0 0 0 0 0} 1e-6}

test model_lib-4.5 {the planted phases read as a lag and a lead of about a degree} -body {
    set run [admittance_run]
    set i [model::integrator [dict get $run into] s1i i s1q mi $omega [dict get $run rl]]
    set q [model::integrator [dict get $run into] s1q q s1i mq $omega [dict get $run rl]]
    list [dict get $i gi.phase_deg] [dict get $i gc1.phase_deg] [dict get $q gi.phase_deg] [dict get $q gc1.phase_deg]
} -match near -result {{1.1519 1.4397 -0.7200 -0.6171} 1e-4}

test model_lib-4.6 {an RL below the pair's own resistance leaves a negative go} -body {
    set run [admittance_run]
    model::integrator [dict get $run into] s1i i s1q mi $omega 10e3
} -returnCodes error -match glob -result {*pair s1i has 5.1e-05 S, below 1/RL}

test model_lib-4.7 {a feeder with no run fails} -body {
    set run [admittance_run]
    model::integrator [dict get $run into] s1i i s1q s0i $omega [dict get $run rl]
} -returnCodes error -result {model: no current of pair s1i (p) under drive s0i}

test model_lib-4.8 {a line that is neither i nor q fails} -body {
    set run [admittance_run]
    model::integrator [dict get $run into] s1i x s1q mi $omega [dict get $run rl]
} -returnCodes error -match glob -result {*line 'x' is neither i nor q}

test model_lib-4.9 {a row short of a pair fails} -body {
    model::held_currents {2e6 1 0 -1 0} {s1i s1q}
} -returnCodes error -match glob -result {*row has 5 values, expected 9*}

test model_lib-4.10 {a garbled current fails} -body {
    model::held_currents {2e6 1 0 -1 abc} {s1i}
} -returnCodes error -match glob -result {*s1in imaginary part is not a number*}

test model_lib-4.11 {currents that show no resistance fail} -body {
    model::loss_resistance {2e6 1e-4 0 -1e-4 0}
} -returnCodes error -match glob -result {*no conductance between the nodes*}

test model_lib-4.12 {the current put in is twice the negative of the source's} -body {
    model::held_currents {2e6 1e-6 2e-6 -3e-6 4e-6} {s1i}
} -result {s1i {p {-2e-6 -4e-6} n {6e-6 -8e-6}}}

# Band comparison

test model_lib-5.1 {I and Q apart, each at its own least point} -body {
    set response [dict create freqs {1.5e6 2e6 2.5e6} \
                      posI {{1 0} {1 0} {1 0}} negI {{0.01 0} {0.1 0} {0.01 0}} \
                      posQ {{0 1} {0 1} {0 1}} negQ {{0.001 0} {0.001 0} {0.0316227766 0}}]
    set apart [model::irr_apart $response 1.5e6 2.5e6]
    list [dict get $apart i] [dict get $apart q]
} -match near -result {{20.0 30.0} 1e-6}

test model_lib-5.2 {the band's limits leave points out} -body {
    set response [dict create freqs {1.5e6 2e6 2.5e6} \
                      posI {{1 0} {1 0} {1 0}} negI {{0.01 0} {0.1 0} {0.01 0}} \
                      posQ {{0 1} {0 1} {0 1}} negQ {{0.001 0} {0.001 0} {0.0316227766 0}}]
    set apart [model::irr_apart $response 1.5e6 1.6e6]
    list [dict get $apart i] [dict get $apart q]
} -match near -result {{40.0 60.0} 1e-6}

test model_lib-5.3 {the larger error is I's} -body {
    model::least_error_db {i 30.5 q 31.0} {i 30.0 q 31.1}
} -match near -result {0.5 1e-9}

test model_lib-5.4 {the larger error is Q's} -body {
    model::least_error_db {i 30.0 q 31.0} {i 30.1 q 31.4}
} -match near -result {0.4 1e-9}

test model_lib-5.5 {I and Q traded between model and transistors} -body {
    model::least_error_db {i 32.3 q 29.4} {i 29.5 q 32.3}
} -match near -result {2.9 1e-9}

test model_lib-5.6 {a missing figure fails} -body {
    model::least_error_db {i 30.0} {i 30.1 q 31.4}
} -returnCodes error -result {model::least_error_db: the model have no q figure}

test model_lib-5.7 {sweeps at other points fail} -body {
    model::same_frequencies {1.5e6 2.0e6 2.5e6} {1.5e6 2.001e6 2.5e6} 1e-9
} -returnCodes error -match glob -result {*the model's 2000000.0 Hz is not the transistors' 2001000.0 Hz}

test model_lib-5.8 {sweeps of unequal length fail} -body {
    model::same_frequencies {1.5e6 2.0e6} {1.5e6 2.0e6 2.5e6} 1e-9
} -returnCodes error -match glob -result {*the model has 2 points, the transistors 3}

test model_lib-5.9 {sweeps at the same points pass} -body {
    model::same_frequencies {1.5e6 2.0e6 2.5e6} {1.5e6 2.0e6 2.5e6} 1e-9
} -result {}

file delete -force $scratch
# IRR point by point over the band

proc flat_response {freqs image_i image_q} {
    set response [dict create freqs $freqs posI {} negI {} posQ {} negQ {}]
    foreach f $freqs i $image_i q $image_q {
        dict lappend response posI {1 0}
        dict lappend response posQ {0 1}
        dict lappend response negI [list $i 0]
        dict lappend response negQ [list 0 $q]
    }
    return $response
}

test model_lib-6.1 {the largest point difference is found inside the band} -body {
    set model [flat_response {1.5e6 2e6 2.5e6} {0.01 0.001 0.01} {0.01 0.01 0.01}]
    set transistors [flat_response {1.5e6 2e6 2.5e6} {0.01 0.002 0.01} {0.01 0.01 0.01}]
    set point [model::point_error_db $model $transistors 1.5e6 2.5e6]
    list [dict get $point error_db] [dict get $point f_hz]
} -match near -result {{6.0206 2e6} 1e-4}

test model_lib-6.2 {the output is named, here Q} -body {
    set model [flat_response {1.5e6 2e6} {0.01 0.01} {0.01 0.02}]
    set transistors [flat_response {1.5e6 2e6} {0.01 0.01} {0.01 0.01}]
    dict get [model::point_error_db $model $transistors 1.5e6 2.5e6] line
} -result q

test model_lib-6.3 {the same difference in the other order} -body {
    set model [flat_response {1.5e6 2e6} {0.01 0.01} {0.01 0.01}]
    set transistors [flat_response {1.5e6 2e6} {0.01 0.01} {0.01 0.02}]
    dict get [model::point_error_db $model $transistors 1.5e6 2.5e6] error_db
} -match near -result {6.0206 1e-4}

test model_lib-6.4 {equal least values hide a shifted curve that the points see} -body {
    set model [flat_response {1.5e6 2e6 2.5e6} {0.01 0.001 0.003} {0.01 0.001 0.003}]
    set transistors [flat_response {1.5e6 2e6 2.5e6} {0.01 0.003 0.001} {0.01 0.003 0.001}]
    set least [model::least_error_db [model::irr_apart $model 1.5e6 2.5e6] [model::irr_apart $transistors 1.5e6 2.5e6]]
    list $least [dict get [model::point_error_db $model $transistors 1.5e6 2.5e6] error_db]
} -match near -result {{0.0 9.5424} 1e-4}

test model_lib-6.5 {points outside the band are left out} -body {
    set model [flat_response {1.0e6 2e6} {0.1 0.01} {0.1 0.01}]
    set transistors [flat_response {1.0e6 2e6} {0.01 0.01} {0.01 0.01}]
    dict get [model::point_error_db $model $transistors 1.5e6 2.5e6] error_db
} -match near -result {0.0 1e-9}

test model_lib-6.6 {no point in the band fails} -body {
    set model [flat_response {1.0e6} {0.01} {0.01}]
    model::point_error_db $model $model 1.5e6 2.5e6
} -returnCodes error -match glob -result {*no frequency point*}

test model_lib-6.7 {responses at other points fail} -body {
    model::point_error_db [flat_response {1.5e6 2e6} {0.01 0.01} {0.01 0.01}] \
        [flat_response {1.5e6 2.1e6} {0.01 0.01} {0.01 0.01}] 1.5e6 2.5e6
} -returnCodes error -match glob -result {*is not the transistors'*}

cleanupTests
