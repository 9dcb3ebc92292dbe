# fc: centre frequency after trim, and the centres at the trim ends
source [file join [file dirname [info script]] common.tcl]

set target 2e6

# The trim ends first, on the same draw as the trim
lassign [bench::centres fc_ends {0 31} "dec 200 3e5 8e6"] centre(code0) centre(code31)

# Where no code crosses zero the trim still leaves the code nearest zero,
# and reach_pct reads the miss
set choice [bench::trim_choice]
set code [dict get $choice code]
set centre(trimmed) [lindex [bench::centres fc [list $code] "dec 200 3e5 8e6"] 0]

bench::figure error_pct [measure::error_pct $centre(trimmed) $target]
bench::figure reach_pct [measure::reach_pct $centre(code0) $centre(code31) $target]
bench::figure fc_mhz [expr {$centre(trimmed) / 1e6}]
bench::figure fc_code0_mhz [expr {$centre(code0) / 1e6}]
bench::figure fc_code31_mhz [expr {$centre(code31) / 1e6}]
bench::trim_figures $choice
bench::figure trim_crossed [dict get $choice crossed]
