# fc_codes: centre frequency at every trim code, for the datasheet
source [file join [file dirname [info script]] common.tcl]

# At 500 points a decade the interpolated -3 dB edges put fc well inside 0.1 %.
set codes {}
for {set code 0} {$code < 32} {incr code} {
    lappend codes $code
}
set centres [bench::centres fc_code $codes "dec 500 4e5 6e6"]

set handle [open [file join [bench::setting DIR] fc_codes.txt] w]
puts $handle "# code fc_hz"
foreach code $codes fc $centres {
    puts $handle [format "%d %.6g" $code $fc]
    set centre($code) $fc
}
close $handle

bench::figure fc_code0_mhz [expr {$centre(0) / 1e6}]
bench::figure fc_code31_mhz [expr {$centre(31) / 1e6}]
