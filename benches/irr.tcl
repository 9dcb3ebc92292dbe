# irr: least image rejection from 1.5 to 2.5 MHz after trim, I and Q outputs
source [file join [file dirname [info script]] common.tcl]

set code [bench::trim]
bench::figure irr_min_db [bench::irr_min irr $code]
bench::figure trim_code $code
