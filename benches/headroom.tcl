# headroom: drain-source margin above saturation in the cmfb, the tails and the loads
source [file join [file dirname [info script]] common.tcl]

# Device names are the schematic's, so this bench runs with --schematic.
set groups {
    pair    {xcm.xma1 xcm.xma2 xcm.xmb1 xcm.xmb2}
    mirror  {xcm.xmna xcm.xmnb xcm.xmpd}
    tail    {xcm.xmta xcm.xmtb xgi.xmt xgc1.xmt xgc2.xmt}
    load    {xgi.xmf1 xgi.xmf2 xgi.xmc1 xgi.xmc2 xgc1.xmf1 xgc1.xmf2}
}
foreach device {xcm.xmpd xgi.xmf1 xgi.xmf2 xgi.xmc1 xgi.xmc2 xgc1.xmf1 xgc1.xmf2} {
    set model($device) pfet
}

set control "op\n"
set names {}
foreach section {x1 x2 x3} {
    foreach side {xi xq} {
        dict for {group devices} $groups {
            foreach device $devices {
                set kind [expr {[info exists model($device)] ? $model($device) : "nfet"}]
                set path "@m.xf.$section.$side.$device.msky130_fd_pr__${kind}_01v8"
                set name "m_${section}_${side}_[string map {. _} $device]"
                append control "let $name = abs($path\[vds\]) - abs($path\[vdsat\])\n"
                lappend names $name
                dict lappend members $group $name
            }
        }
    }
}
append control "print [join $names { }] > margins.txt\n"
bench::run headroom {code 12} $control

# ngspice prints "name = value" a line
set channel [open [file join [bench::setting DIR] margins.txt] r]
set text [read $channel]
close $channel
foreach name $names {
    if {![regexp -line "^$name\\s*=\\s*(\\S+)" $text -> value]} {
        error "headroom: no value for $name"
    }
    set margin($name) [measure::number $value $name]
}

dict for {group list} $members {
    set least ""
    foreach name $list {
        if {$least eq "" || $margin($name) < $margin($least)} {
            set least $name
        }
    }
    puts stderr [format "headroom: least %s margin %.0f mV at %s" $group [expr {1e3 * $margin($least)}] $least]
    bench::figure ${group}_margin_mv [expr {1e3 * $margin($least)}]
}
