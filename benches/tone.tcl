# tone: 2 MHz quadrature tone in a transient, positive then negative sequence
source [file join [file dirname [info script]] common.tcl]

set choice [bench::trim_choice]
set code [dict get $choice code]

# 150 mVpp differential, so 37.5 mV on each pin
set half 0.0375
set frequency 2e6
set settle 5e-6
set stop 8e-6

set control {set wr_singlescale
option reltol=1e-4
tran 5n 8u 0 5n
let vi = v(ioutp)-v(ioutn)
let vq = v(qoutp)-v(qoutn)
let vx = v(iinp)-v(iinn)
let idd = -i(vdd)
wrdata tone_SEQ.txt vi vq vx idd}

# Q is sin for the positive sequence and -sin for the negative one
foreach {sequence phase} {pos 0 neg 180} {
    bench::run tone_$sequence [list code $code ha $half fa $frequency qtr $phase] [string map [list SEQ $sequence] $control]

    set wave [bench::columns tone_$sequence.txt time {vi vq vx idd}]
    set times [dict get $wave time]
    foreach name {vi vq vx} {
        set amplitude($sequence,$name) [measure::fourier_amp $times [dict get $wave $name] $frequency $settle $stop]
    }
    if {$sequence eq "pos"} {
        set current [measure::mean $times [dict get $wave idd] $settle $stop]
    }
}

set irr_i [measure::db [expr {$amplitude(pos,vi) / $amplitude(neg,vi)}]]
set irr_q [measure::db [expr {$amplitude(pos,vq) / $amplitude(neg,vq)}]]

bench::figure irr_db [expr {min($irr_i, $irr_q)}]
bench::figure gain_db [measure::db [expr {$amplitude(pos,vi) / $amplitude(pos,vx)}]]
bench::figure power_mw [expr {$current * [bench::vdd] * 1e3}]
bench::trim_figures $choice
