# model_codes: the first I node pair's load at every trim code, for the model's trim sweep
source [file join [file dirname [info script]] common.tcl]
source [file join $bench::root lib model.tcl]

set f0 2e6
set omega [expr {2 * acos(-1) * $f0}]

set control "set wr_singlescale\nalter @vhs1ip\[acmag\] = 0.5\nalter @vhs1in\[acmag\] = 0.5\n"
for {set code 0} {$code < 32} {incr code} {
    append control [bench::code_control $code]
    append control "ac lin 1 $f0 $f0\nwrdata code_$code.txt i(vhs1ip) i(vhs1in)\n"
}
bench::run_deck codes [bench::held_sections 0] $control

set handle [open [file join [bench::setting DIR] codes.txt] w]
puts $handle "# code cp_f cn_f conductance_s, pair s1i at [bench::setting CORNER]"
for {set code 0} {$code < 32} {incr code} {
    set rows [bench::table code_$code.txt 5]
    if {[llength $rows] != 1} {
        close $handle
        error "codes deck gave [llength $rows] points for code $code"
    }
    set into [dict create s1i [model::held_currents [lindex $rows 0] s1i]]
    set load [model::node_load $into s1i $omega]
    dict with load {
        puts $handle [format "%d %.9e %.9e %.9e" $code $cp $cn $conductance]
        set node($code) [expr {($cp + $cn) / 2}]
    }
}
close $handle

bench::figure node_c_code0_pf [expr {1e12 * $node(0)}]
bench::figure node_c_code31_pf [expr {1e12 * $node(31)}]
bench::figure code_step_ff [expr {1e15 * ($node(31) - $node(0)) / 31}]
