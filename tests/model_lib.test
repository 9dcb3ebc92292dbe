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

file delete -force $scratch
cleanupTests
