# irr: least image rejection from 1.5 to 2.5 MHz after trim, I and Q outputs
source [file join [file dirname [info script]] common.tcl]

set choice [bench::trim_choice]
set code [dict get $choice code]
bench::figure irr_min_db [bench::irr_min irr $code]
bench::trim_figures $choice
