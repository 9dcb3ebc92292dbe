# CMFB amplifier and the integrator load RL, drawn as cell cmfb_rl

namespace eval cmfb {
    # Device sizes in um. A transistor's w is one finger, so the schematic W
    # is w * nf. A resistor is drawn as straight segments, so its L is l * segments.
    # RD is drawn in RC's own 23.2 um segments, so that it stays twice RC with
    # the contact heads counted.
    variable size {
        ma1 {kind nfet w 2    l 2    nf 2}
        ma2 {kind nfet w 2    l 2    nf 2}
        mb1 {kind nfet w 2    l 2    nf 2}
        mb2 {kind nfet w 2    l 2    nf 2}
        mta {kind nfet w 3    l 1    nf 1}
        mtb {kind nfet w 3    l 1    nf 1}
        mna {kind nfet w 6    l 2    nf 4}
        mnb {kind nfet w 6    l 2    nf 4}
        mpx {kind pfet w 8    l 2    nf 2}
        mpa {kind pfet w 8    l 2    nf 2}
        mpb {kind pfet w 8    l 2    nf 2}
        mpd {kind pfet w 8    l 0.5  nf 1}
        rl  {kind res_high_po_1p41 w 1.41 l 21.6 segments 4}
        rd  {kind res_high_po_0p69 w 0.69 l 23.2 segments 6}
    }

    # Nets on the source/drain stripes, left to right, and on the gate
    variable stripes {
        ma2 {sa fa sa}  ma1 {sa fx sa}  mta {sa vss}
        mtb {vss sb}    mb1 {sb fx sb}  mb2 {sb fa sb}
        mna {vss fb vss fb vss}  mnb {vss vcmfb vss vcmfb vss}
        mpx {vdd fx vdd}  mpa {vdd fa vdd}  mpb {vdd fb vdd}  mpd {vcmfb cd}
    }
    variable gates {
        ma2 vcm  ma1 outp  mta vbn  mtb vbn  mb1 outn  mb2 vcm
        mna fb   mnb fb    mpx fx   mpa fa   mpb fa    mpd vcmfb
    }

    variable nrow {mta mtb ma2 ma1 mb1 mb2 mna mnb}
    variable prow {mpx mpa mpb mpd}

    # Channel tracks, bottom up, as offsets from the lowest one. Pin nets sit
    # 3.5 um apart so that their 1.5 um stubs keep 2 um between them.
    variable tracks {
        vbn 0.0  sa 1.0  sb 1.8  vcm 3.5  outp 7.0  outn 10.5
        fa 11.3  fx 12.1  fb 12.9  vcmfb 14.0
    }
    variable pins {outp outn vcm vcmfb vbn}

    variable strap 3.0
    variable stub_length 3.0
    variable stub_height 1.5
    variable wire 0.3
    variable well_margin 0.265

    variable geometry
    variable terminals
    variable top_strap
}

proc cmfb::grid {value} {
    return [expr {round($value / 0.005) * 0.005}]
}

proc cmfb::number {value} {
    set text [format %.3f [grid $value]]
    set text [string trimright [string trimright $text 0] .]
    return [expr {$text eq "" || $text eq "-" ? 0 : $text}]
}

proc cmfb::rect {layer x1 y1 x2 y2} {
    set xa [grid [expr {min($x1, $x2)}]]
    set xb [grid [expr {max($x1, $x2)}]]
    set ya [grid [expr {min($y1, $y2)}]]
    set yb [grid [expr {max($y1, $y2)}]]
    box ${xa}um ${ya}um ${xb}um ${yb}um
    paint $layer
}

proc cmfb::via {x y} {
    rect metal1 [expr {$x - 0.18}] [expr {$y - 0.18}] [expr {$x + 0.18}] [expr {$y + 0.18}]
    rect metal2 [expr {$x - 0.18}] [expr {$y - 0.18}] [expr {$x + 0.18}] [expr {$y + 0.18}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc cmfb::vertical {x y1 y2} {
    variable wire
    set half [expr {$wire / 2.0}]
    rect metal2 [expr {$x - $half}] $y1 [expr {$x + $half}] $y2
}

# Place a generator cell with its guard ring's lower left corner at (x, y)
proc cmfb::place {name x y} {
    variable size
    variable geometry
    variable well_margin
    set device [dict get $size $name]
    set kind [dict get $device kind]
    set w [dict get $device w]
    set l [dict get $device l]
    box [grid $x]um [grid $y]um [grid $x]um [grid $y]um
    switch $kind {
        nfet {
            magic::gencell sky130::sky130_fd_pr__nfet_01v8 $name \
                w $w l $l nf [dict get $device nf] viagb 100
        }
        pfet {
            magic::gencell sky130::sky130_fd_pr__pfet_01v8 $name \
                w $w l $l nf [dict get $device nf] viagt 100
        }
        default {
            magic::gencell sky130::sky130_fd_pr__$kind $name \
                l $l nx [dict get $device segments] viagb 100
        }
    }
    select cell $name
    lassign [box values] x1 y1 x2 y2
    select clear
    set outer [list [magic::i2u $x1] [magic::i2u $y1] [magic::i2u $x2] [magic::i2u $y2]]
    lassign $outer ox1 oy1 ox2 oy2
    dict set geometry $name [dict create \
        cx [expr {($ox1 + $ox2) / 2.0}] \
        cy [expr {($oy1 + $oy2) / 2.0}] \
        ring_y [expr {($oy2 - $oy1) / 2.0 - $well_margin}]]
    return $outer
}

proc cmfb::get {name key} {
    variable geometry
    return [dict get $geometry $name $key]
}

proc cmfb::param {name key} {
    variable size
    return [dict get $size $name $key]
}

proc cmfb::stripe_x {name k} {
    set pitch [expr {[param $name l] + 0.29}]
    return [expr {[get $name cx] + ($k - [param $name nf] / 2.0) * $pitch}]
}

proc cmfb::finger_x {name k} {
    set pitch [expr {[param $name l] + 0.29}]
    return [expr {[get $name cx] + ($k + 0.5 - [param $name nf] / 2.0) * $pitch}]
}

# Gate contact pads, above the diffusion on nfets and below it on pfets.
# The offsets are those of the kit's generator for 01v8 devices.
proc cmfb::pad_y {name} {
    set half [expr {[param $name w] / 2.0}]
    if {[param $name kind] eq "nfet"} {
        return [expr {[get $name cy] + $half + 0.275}]
    }
    return [expr {[get $name cy] - $half - 0.32}]
}

proc cmfb::terminal {net x y} {
    variable terminals
    dict lappend terminals $net [list $x $y]
}

# Wire one transistor: stripes to the straps or to channel terminals,
# gate pads bridged and, on a diode, tied to the drain stripe
proc cmfb::wire_mos {name} {
    variable stripes
    variable gates
    variable strap
    variable top_strap
    set nets [dict get $stripes $name]
    set gate [dict get $gates $name]
    set kind [param $name kind]
    set nf [param $name nf]
    set l [param $name l]
    set cy [get $name cy]
    set half [expr {[param $name w] / 2.0}]
    set pady [pad_y $name]
    if {$kind eq "nfet"} {
        set rail vss
        set ring [expr {$cy - [get $name ring_y]}]
        set stripe_end [expr {$cy + $half}]
    } else {
        set rail vdd
        set ring [expr {$cy + [get $name ring_y]}]
        set stripe_end [expr {$cy - $half}]
    }

    if {$nf > 1} {
        set reach [expr {$l / 2.0 - 0.02}]
        rect metal1 [expr {[finger_x $name 0] - $reach}] [expr {$pady - 0.115}] \
            [expr {[finger_x $name [expr {$nf - 1}]] + $reach}] [expr {$pady + 0.115}]
    }

    set tied 0
    set gate_done 0
    for {set k 0} {$k <= $nf} {incr k} {
        set net [lindex $nets $k]
        set x [stripe_x $name $k]
        via $x $cy
        if {$net eq $rail} {
            via $x $ring
            if {$rail eq "vss"} {
                vertical $x [expr {$strap - 0.1}] $cy
            } else {
                vertical $x $cy [expr {$top_strap + 0.1}]
            }
            set tied 1
        } else {
            terminal $net $x $cy
        }
        if {$net eq $gate} {
            rect metal1 [expr {$x - 0.115}] $stripe_end [expr {$x + 0.115}] $pady
            if {abs($x - [get $name cx]) > 0.01} {
                rect metal1 [expr {$x - 0.115}] [expr {$pady - 0.115}] [get $name cx] [expr {$pady + 0.115}]
            }
            set gate_done 1
        }
    }

    if {!$gate_done} {
        set x [finger_x $name 0]
        via $x $pady
        terminal $gate $x $pady
    }

    if {!$tied} {
        if {$kind eq "nfet"} {
            set x [get $name cx]
            via $x $ring
            vertical $x [expr {$strap - 0.1}] $ring
        } else {
            set x [stripe_x $name 0]
            via $x $ring
            vertical $x $ring [expr {$top_strap + 0.1}]
        }
    }
}

# First gap in the nfet row at or right of x
proc cmfb::gap_after {gaps x} {
    foreach gap $gaps {
        if {$gap >= $x} {
            return $gap
        }
    }
    error "cmfb: no gap in the nfet row right of $x"
}

proc cmfb::segment_x {name k} {
    set pitch [expr {[param $name w] + 0.48}]
    set count [param $name segments]
    return [expr {[get $name cx] + ($k - ($count - 1) / 2.0) * $pitch}]
}

# Chain the segments with metal1 links at alternate ends. The two ends of
# the chain come out on the side given by first; returns their via points.
proc cmfb::chain {name first} {
    set count [param $name segments]
    set l [param $name l]
    set head [expr {[param $name w] / 2.0 - 0.05}]
    set cy [get $name cy]
    set sign [expr {$first eq "top" ? 1 : -1}]
    for {set k 0} {$k < $count - 1} {incr k} {
        set side [expr {$k % 2 == 0 ? -$sign : $sign}]
        set y1 [expr {$cy + $side * ($l / 2.0 + 0.2)}]
        set y2 [expr {$cy + $side * ($l / 2.0 + 1.8)}]
        rect metal1 [expr {[segment_x $name $k] - $head}] $y1 \
            [expr {[segment_x $name [expr {$k + 1}]] + $head}] $y2
    }
    set last [expr {$count - 1}]
    set last_side [expr {$count % 2 == 0 ? $sign : -$sign}]
    set y_first [expr {$cy + $sign * ($l / 2.0 + 1.0)}]
    set y_last [expr {$cy + $last_side * ($l / 2.0 + 1.0)}]
    set x_first [segment_x $name 0]
    set x_last [segment_x $name $last]
    via $x_first $y_first
    via $x_last $y_last
    return [list $x_first $y_first $x_last $y_last]
}

proc cmfb::label_pin {name x1 y1 x2 y2} {
    box [grid $x1]um [grid $y1]um [grid $x2]um [grid $y2]um
    label $name c metal2
    port make
}

proc draw_cmfb {} {
    set cmfb::geometry [dict create]
    set cmfb::terminals [dict create]
    set margin $cmfb::well_margin
    set strap $cmfb::strap

    load cmfb_rl -silent
    set snap_before [snap]
    snap internal

    # nfet row on the vss strap, noting the gaps between the devices
    set x 4.0
    set ntop 0.0
    set gaps {}
    foreach name $cmfb::nrow {
        lassign [cmfb::place $name [expr {$x + $margin}] 4.0] ox1 oy1 ox2 oy2
        lappend gaps [expr {$ox2 + 0.5}]
        set x [expr {$ox2 + 1.0}]
        set ntop [expr {max($ntop, $oy2)}]
    }
    set nright [expr {$x - 1.0}]
    set gaps [lrange $gaps 0 end-1]

    # channel tracks
    set base [cmfb::grid [expr {$ntop + 0.9}]]
    set track [dict create]
    dict for {net offset} $cmfb::tracks {
        dict set track $net [expr {$base + $offset}]
    }
    set channel_top [expr {$base + [lindex $cmfb::tracks end]}]

    # pfet row above the channel, nwells 1.5 um apart
    set x 4.0
    set ring_top 0.0
    foreach name $cmfb::prow {
        lassign [cmfb::place $name [expr {$x + $margin}] [expr {$channel_top + 1.0}]] ox1 oy1 ox2 oy2
        set x [expr {$ox2 + 1.5}]
        set ring_top [expr {max($ring_top, $oy2 - $margin)}]
    }

    # RD next to the diode, then RL, both above the channel. The wider input
    # pairs left no room for them at the end of the nfet row, and the tile can
    # grow upwards within the units' height. Each resistor sits over a gap in
    # the nfet row, where its ring drops to the vss strap.
    set right $nright
    set ties [dict create]
    foreach name {rd rl} {
        set gap [cmfb::gap_after $gaps [expr {$x + 1.0}]]
        set left [expr {max($x, $gap - 2.5)}]
        lassign [cmfb::place $name [expr {$left + $margin}] [expr {$channel_top + 1.0}]] ox1 oy1 ox2 oy2
        if {$gap > $ox2 - 1.0} {
            error "cmfb: $name does not reach the nfet row gap at $gap"
        }
        dict set ties $name $gap
        set x [expr {$ox2 + 1.5}]
        set right [expr {max($right, $ox2)}]
        set ring_top [expr {max($ring_top, $oy2 - $margin)}]
    }
    set width [cmfb::grid [expr {$right + 0.5}]]

    set y_cd [cmfb::grid [expr {$ring_top + 0.7}]]
    set cmfb::top_strap [cmfb::grid [expr {$y_cd + 0.7}]]
    set height [expr {$cmfb::top_strap + $strap}]

    # supply straps
    cmfb::rect metal2 0 0 $width $strap
    cmfb::rect metal2 0 $cmfb::top_strap $width $height

    foreach name [concat $cmfb::nrow $cmfb::prow] {
        cmfb::wire_mos $name
    }

    # resistor rings to vss
    foreach name {rl rd} {
        set x [dict get $ties $name]
        set ring [expr {[cmfb::get $name cy] - [cmfb::get $name ring_y]}]
        cmfb::via $x $ring
        cmfb::vertical $x [expr {$strap - 0.1}] $ring
    }

    lassign [cmfb::chain rl bottom] x1 y1 x2 y2
    cmfb::terminal outp $x1 $y1
    cmfb::terminal outn $x2 $y2

    # rd from the top strap down to cd, over to the mpd source
    lassign [cmfb::chain rd top] x1 y1 x2 y2
    cmfb::vertical $x2 $y2 [expr {$cmfb::top_strap + 0.1}]
    lassign [lindex [dict get $cmfb::terminals cd] 0] xs ys
    set half [expr {$cmfb::wire / 2.0}]
    cmfb::vertical $xs $ys [expr {$y_cd + $half}]
    cmfb::vertical $x1 $y1 [expr {$y_cd + $half}]
    cmfb::rect metal2 [expr {$xs - $half}] [expr {$y_cd - $half}] [expr {$x1 + $half}] [expr {$y_cd + $half}]

    # pin stubs on the left edge
    set pin_list {}
    foreach net $cmfb::pins {
        set y [dict get $track $net]
        set y1 [expr {$y - $cmfb::stub_height / 2.0}]
        set y2 [expr {$y + $cmfb::stub_height / 2.0}]
        cmfb::rect metal2 0 $y1 $cmfb::stub_length $y2
        cmfb::via [expr {$cmfb::stub_length - 0.5}] $y
        cmfb::terminal $net [expr {$cmfb::stub_length - 0.5}] $y
        lappend pin_list $net [list metal2 0 [cmfb::number $y1] \
            [cmfb::number $cmfb::stub_length] [cmfb::number $y2]]
    }

    # channel: one metal1 track per net, metal2 drops from the terminals
    dict for {net points} $cmfb::terminals {
        if {$net eq "cd"} continue
        set y [dict get $track $net]
        set xs {}
        foreach point $points {
            lassign $point x ty
            lappend xs $x
            if {abs($ty - $y) > 0.01} {
                cmfb::vertical $x $ty $y
                cmfb::via $x $y
            }
        }
        set xs [lsort -real $xs]
        cmfb::rect metal1 [expr {[lindex $xs 0] - 0.18}] [expr {$y - $half}] \
            [expr {[lindex $xs end] + 0.18}] [expr {$y + $half}]
    }

    # ports
    foreach {net shape} $pin_list {
        lassign $shape layer x1 y1 x2 y2
        cmfb::label_pin $net $x1 $y1 $x2 $y2
    }
    cmfb::label_pin vss 0 0 $width $strap
    cmfb::label_pin vdd 0 $cmfb::top_strap $width $height
    set width [cmfb::number $width]
    set height [cmfb::number $height]
    lappend pin_list vdd [list metal2 0 [cmfb::number $cmfb::top_strap] $width $height]
    lappend pin_list vss [list metal2 0 0 $width [cmfb::number $strap]]

    snap $snap_before
    select clear
    return [dict create width $width height $height pins $pin_list]
}
