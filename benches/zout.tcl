# zout: differential output impedance of the I output, 1.5 to 2.5 MHz, after trim
source [file join [file dirname [info script]] common.tcl]

set code [bench::trim]

# A 1 A differential current into the I output with no load and the inputs
# quiet. The Q output is left unloaded too.
set bench::unloaded 1
set control {set wr_singlescale
ac lin 11 1.5e6 2.5e6
let zi = v(ioutp)-v(ioutn)
wrdata zout.txt zi}
set text [bench::circuit [list code $code]]
append text "IZP 0 ioutp dc 0 ac 1\nIZN 0 ioutn dc 0 ac 1 180\n"
bench::run_deck zout $text $control

foreach row [bench::table zout.txt 3] {
    lassign $row frequency re im
    set z [list $re $im]
    set label [string map {.0 "" . p} [format %.1f [expr {$frequency / 1e6}]]]
    if {$label in {1p5 2 2p5}} {
        bench::figure zout_${label}mhz_kohm [expr {[measure::cmag $z] / 1e3}]
        bench::figure zout_${label}mhz_deg [measure::cphase_deg $z]
    }
}
bench::figure trim_code $code
