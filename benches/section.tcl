# section: one drawn section alone, least IRR from 1.5 to 2.5 MHz after its own trim
source [file join [file dirname [info script]] common.tcl]

set bench::dut section
set code [bench::trim]
bench::figure irr_min_db [bench::irr_min section $code]
bench::figure trim_code $code
