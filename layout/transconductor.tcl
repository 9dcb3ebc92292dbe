# Transconductor unit tile for one integrator row, drawn with the sky130 generators

namespace eval transconductor {
    # Device sizes (w is the total width, nf the total fingers)
    variable size {
        pair   {w 320  l 0.5 nf 16}
        tail   {w 60   l 1   nf 6}
        fixed  {w 40   l 0.5 nf 4}
        cmfb   {w 16   l 0.5 nf 2}
        rdeg   {w 2.85 l 59.2}
        rfixed {w 0.69 l 20}
        rcmfb  {w 0.69 l 69.6 segments 3}
    }

    # Generator geometry (um, from the device centre)
    variable contact_pitch 0.29
    variable pad_inner {nfet 0.16 pfet 0.205}
    variable pad_outer {nfet 0.39 pfet 0.435}
}

# Drawing helpers

proc transconductor::grid {value} {
    return [expr {round($value * 200.0) / 200.0}]
}

proc transconductor::um {value} {
    return [format %.3fum [grid $value]]
}

proc transconductor::setbox {x1 y1 x2 y2} {
    box [um $x1] [um $y1] [um $x2] [um $y2]
}

proc transconductor::rect {layer x1 y1 x2 y2} {
    setbox $x1 $y1 $x2 $y2
    paint $layer
}

proc transconductor::via1 {x1 y1 x2 y2} {
    setbox $x1 $y1 $x2 $y2
    sky130::via1_draw
}

proc transconductor::via2 {x1 y1 x2 y2} {
    setbox $x1 $y1 $x2 $y2
    sky130::via2_draw
}

# One via1 column centred on x, inside a metal2 strip from y1 to y2
proc transconductor::drop {x y1 y2} {
    via1 [expr {$x - 0.13}] [expr {$y1 + 0.1}] [expr {$x + 0.13}] [expr {$y2 - 0.1}]
}

# Substrate or well tap row, the box being the contact row
proc transconductor::tap {type x1 y1 x2 y2} {
    if {$type eq "p"} {
        set contact psc
        set diffusion psd
    } else {
        set contact nsc
        set diffusion nsd
    }
    rect $contact $x1 $y1 $x2 $y2
    if {$x2 - $x1 > $y2 - $y1} {
        rect li [expr {$x1 - 0.08}] $y1 [expr {$x2 + 0.08}] $y2
        rect $diffusion [expr {$x1 - 0.12}] $y1 [expr {$x2 + 0.12}] $y2
    } else {
        rect li $x1 [expr {$y1 - 0.08}] $x2 [expr {$y2 + 0.08}]
        rect $diffusion $x1 [expr {$y1 - 0.12}] $x2 [expr {$y2 + 0.12}]
    }
    rect mcon $x1 $y1 $x2 $y2
    rect metal1 [expr {$x1 - 0.06}] [expr {$y1 - 0.06}] [expr {$x2 + 0.06}] [expr {$y2 + 0.06}]
}

# Generate a device and centre it on (x, y). Every MOS keeps both gate pad
# rows, because with one row the generator moves the device off its cell centre.
proc transconductor::place {name device parameters x y} {
    setbox 0 0 0 0
    magic::gencell sky130::$device $name {*}$parameters
    select cell $name
    lassign [sky130::getbox] x1 y1 x2 y2
    set half_width [grid [expr {($x2 - $x1) / 2.0}]]
    set half_height [grid [expr {($y2 - $y1) / 2.0}]]
    move to [um [expr {$x - $half_width}]] [um [expr {$y - $half_height}]]
    select clear
}

# MOS geometry

proc transconductor::pitch {l} {
    variable contact_pitch
    return [expr {$l + $contact_pitch}]
}

proc transconductor::stripe_x {x nf l k} {
    return [grid [expr {$x + ($k - $nf / 2.0) * [pitch $l]}]]
}

proc transconductor::half_diffusion {nf l} {
    variable contact_pitch
    return [expr {$nf * [pitch $l] / 2.0 + $contact_pitch / 2.0}]
}

proc transconductor::pad_span {nf l} {
    return [expr {($nf - 1) * [pitch $l] / 2.0 + $l / 2.0 - 0.02}]
}

# Via1 columns on every other stripe (parity 0 for the outer set)
proc transconductor::strap_stripes {x nf l parity y1 y2} {
    for {set k $parity} {$k <= $nf} {incr k 2} {
        drop [stripe_x $x $nf $l $k] $y1 $y2
    }
}

# Resistor geometry

proc transconductor::resistor_generator {w} {
    return sky130_fd_pr__res_high_po_[string map {. p} [format %.2f $w]]
}

proc transconductor::half_body {l} {
    return [expr {($l - 0.16) / 2.0}]
}

proc transconductor::head_half_width {w} {
    return [expr {$w / 2.0 - 0.05}]
}

proc transconductor::draw {} {
    variable size
    variable pad_inner
    variable pad_outer

    load transconductor -silent

    # Start from an empty cell
    select top cell
    select area
    delete
    select clear

    # Sizes
    foreach device {pair tail fixed cmfb} {
        set nf($device) [dict get $size $device nf]
        set l($device) [dict get $size $device l]
        set finger($device) [expr {double([dict get $size $device w]) / $nf($device)}]
    }
    foreach resistor {rdeg rfixed rcmfb} {
        set rw($resistor) [dict get $size $resistor w]
        set rl($resistor) [dict get $size $resistor l]
    }
    set segments [dict get $size rcmfb segments]
    if {$segments % 2 != 1} {
        error "rcmfb needs an odd number of segments to end on the vdd side"
    }
    set rl(rcmfb) [expr {$rl(rcmfb) / $segments}]
    set half_pair_fingers [expr {$nf(pair) / 2}]
    set pair_half [half_diffusion $half_pair_fingers $l(pair)]
    set pair_gap 0.6

    # Columns across the tile
    set r1_x [grid [expr {2.3 + $rw(rdeg) / 2.0}]]
    set r2_x [grid [expr {$r1_x + $rw(rdeg) + 1.1}]]
    set head_deg [head_half_width $rw(rdeg)]
    set left_channel [grid [expr {$r2_x + $rw(rdeg) / 2.0 + 0.9}]]
    set left_tap [expr {$left_channel + 1.1}]
    set pair_left [expr {$left_tap + 1.14}]
    set pair_pitch [expr {2 * $pair_half + $pair_gap}]
    foreach unit {a1 b1 b2 a2} index {0 1 2 3} {
        set pair_x($unit) [grid [expr {$pair_left + $pair_half + $index * $pair_pitch}]]
    }
    set pair_right [expr {$pair_x(a2) + $pair_half}]
    set middle [grid [expr {($pair_left + $pair_right) / 2.0}]]
    set right_tap [expr {$pair_right + 0.8}]
    set right_channel [expr {$right_tap + 1.04}]
    set width [expr {ceil(($right_channel + 0.4 + 1.7) * 10.0) / 10.0}]

    set fixed_half [half_diffusion $nf(fixed) $l(fixed)]
    set cmfb_half [half_diffusion $nf(cmfb) $l(cmfb)]
    set rfixed_offset [grid [expr {max(0.8, ($rw(rfixed) + 0.9) / 2.0)}]]
    set rcmfb_pitch [grid [expr {max(1.6, $rw(rcmfb) + 0.9)}]]
    set mf1_x [grid [expr {$middle - $rfixed_offset - 0.55 - $fixed_half}]]
    set mc1_column [grid [expr {$mf1_x - $fixed_half - 0.55}]]
    set mc1_x [grid [expr {$mc1_column - 0.55 - $cmfb_half}]]
    set last_segment [expr {$mc1_column - ($segments - 1) * $rcmfb_pitch}]
    set well_tap_offset [grid [expr {$middle - min($mc1_x - $cmfb_half, $last_segment - $rw(rcmfb) / 2.0) + 1.3}]]
    set inp_x [expr {$middle - 2.5}]
    set inn_x [expr {$middle + 2.5}]

    # Rows up the tile
    set vss_top 3.0
    set tail_y [grid [expr {3.8 + $finger(tail) / 2.0 + [dict get $pad_outer nfet]}]]
    set tail_bottom [expr {$tail_y - $finger(tail) / 2.0}]
    set tail_top [expr {$tail_y + $finger(tail) / 2.0}]
    set tail_strip [list [expr {$tail_y - 0.8}] [expr {$tail_y + 0.8}]]
    set vbn [list [expr {$tail_top - 0.3}] [expr {$tail_top + 1.2}]]
    set inn_pad [list [expr {[lindex $vbn 1] + 0.4}] [expr {[lindex $vbn 1] + 1.1}]]
    set pair_bottom [expr {[lindex $inn_pad 0] + 0.94}]
    set pair_y [expr {$pair_bottom + $finger(pair) / 2.0}]
    set pair_top [expr {$pair_bottom + $finger(pair)}]
    set slot [expr {$finger(pair) / 4.0}]
    set half_strip [expr {min(1.0, $slot / 2.0 - 0.3)}]
    foreach net {outp outn sn sp} index {0 1 2 3} {
        set centre [expr {$pair_bottom + ($index + 0.5) * $slot}]
        set strip($net) [list [expr {$centre - $half_strip}] [expr {$centre + $half_strip}]]
    }
    set gate_strip [list [expr {$pair_top + 0.36}] [expr {$pair_top + 1.16}]]
    set vcmfb [list [expr {[lindex $gate_strip 1] + 0.5}] [expr {[lindex $gate_strip 1] + 2.0}]]
    set vbp [list [expr {[lindex $vcmfb 1] + 0.3}] [expr {[lindex $vcmfb 1] + 1.8}]]
    set load_bottom [expr {[lindex $vbp 0] + 0.4 + [dict get $pad_outer pfet]}]
    set fixed_y [expr {$load_bottom + $finger(fixed) / 2.0}]
    set cmfb_y [expr {$load_bottom + $finger(cmfb) / 2.0}]
    set load_top [expr {$load_bottom + max($finger(fixed), $finger(cmfb))}]
    set drain_strip [list [expr {[lindex $vbp 1] + 0.3}] [expr {[lindex $vbp 1] + 1.9}]]
    set source_top [expr {$load_bottom + min($finger(fixed), $finger(cmfb)) - 0.6}]
    set source_strip [list [expr {$source_top - 1.6}] $source_top]
    set well [list [expr {$load_bottom - 0.5}] [expr {$load_top + 0.5}]]
    set resistor_bottom [expr {[lindex $well 1] + 1.0}]
    set rfixed_y [grid [expr {$resistor_bottom + [half_body $rl(rfixed)] + 2.16}]]
    set rcmfb_y [grid [expr {$resistor_bottom + [half_body $rl(rcmfb)] + 2.16}]]
    # R1 and R2 bottom heads centred on the tail strip
    set rdeg_y [grid [expr {$tail_y + [half_body $rl(rdeg)] + 1.0775}]]
    set head_top [expr {max($rfixed_y + [half_body $rl(rfixed)], $rcmfb_y + [half_body $rl(rcmfb)]) + 2.13}]
    set vdd_bottom [grid [expr {$head_top - 1.0}]]
    set height [expr {ceil(($vdd_bottom + 3.0) * 10.0) / 10.0}]
    set vdd [list $vdd_bottom $height]
    set vdd_via [list [expr {$vdd_bottom + 0.05}] [expr {$vdd_bottom + 0.95}]]

    # Straps
    rect metal2 0 0 $width $vss_top
    foreach band [list $vbn $strip(outp) $strip(outn) $vcmfb $vbp $vdd] {
        rect metal2 0 [lindex $band 0] $width [lindex $band 1]
    }

    # Substrate tap under vss
    tap p 2.0 1.33 [expr {$width - 2.0}] 1.67
    rect metal1 2.0 0.8 [expr {$width - 2.0}] 2.2
    via1 2.2 1.0 [expr {$width - 2.2}] 2.0

    # Tail MT
    set tail_params [list w $finger(tail) l $l(tail) nf $nf(tail) guard 0]
    place xmt sky130_fd_pr__nfet_01v8 $tail_params $middle $tail_y
    set tail_half [half_diffusion $nf(tail) $l(tail)]
    rect metal2 [expr {$middle - $tail_half - 0.3}] 2.5 [expr {$middle + $tail_half + 0.3}] [expr {$tail_bottom + 2.2}]
    strap_stripes $middle $nf(tail) $l(tail) 0 [expr {$tail_bottom + 0.3}] [expr {$tail_bottom + 2.2}]
    rect metal2 [expr {$r1_x - $head_deg}] [lindex $tail_strip 0] [expr {$middle + $tail_half + 0.3}] [lindex $tail_strip 1]
    strap_stripes $middle $nf(tail) $l(tail) 1 {*}$tail_strip
    set span [pad_span $nf(tail) $l(tail)]
    rect metal1 [expr {$middle - $span}] [expr {$tail_top + [dict get $pad_inner nfet]}] [expr {$middle + $span}] [expr {$tail_top + 0.7}]
    drop $middle [expr {$tail_top + 0.2}] [expr {$tail_top + 0.66}]

    # Degeneration R1 and R2
    set rdeg_generator [resistor_generator $rw(rdeg)]
    set rdeg_half [half_body $rl(rdeg)]
    place xr1 $rdeg_generator [list l $rl(rdeg) guard 0] $r1_x $rdeg_y
    place xr2 $rdeg_generator [list l $rl(rdeg) guard 0] $r2_x $rdeg_y
    set head_low [expr {$rdeg_y + $rdeg_half + 0.025}]
    foreach x [list $r1_x $r2_x] net {sp sn} {
        drop $x {*}$tail_strip
        rect metal1 [expr {$x - $head_deg}] [lindex $strip($net) 0] [expr {$x + $head_deg}] [expr {$head_low + 0.3}]
        drop $x {*}$strip($net)
    }

    # Input pair in ABBA order, M1 in a1 and a2, M2 in b1 and b2
    set pair_params [list w $finger(pair) l $l(pair) nf $half_pair_fingers guard 0]
    foreach unit {a1 b1 b2 a2} {
        place xm$unit sky130_fd_pr__nfet_01v8 $pair_params $pair_x($unit) $pair_y
    }
    foreach unit {a1 a2} {
        strap_stripes $pair_x($unit) $half_pair_fingers $l(pair) 0 {*}$strip(outn)
        strap_stripes $pair_x($unit) $half_pair_fingers $l(pair) 1 {*}$strip(sp)
    }
    foreach unit {b1 b2} {
        strap_stripes $pair_x($unit) $half_pair_fingers $l(pair) 0 {*}$strip(outp)
        strap_stripes $pair_x($unit) $half_pair_fingers $l(pair) 1 {*}$strip(sn)
    }
    set pad_edge [expr {$pair_half + 0.3}]
    rect metal2 [expr {$r1_x - $head_deg}] [lindex $strip(sp) 0] [expr {$pair_x(a2) + $pad_edge}] [lindex $strip(sp) 1]
    rect metal2 [expr {$r2_x - $head_deg}] [lindex $strip(sn) 0] [expr {$pair_x(b2) + $pad_edge}] [lindex $strip(sn) 1]

    # Pair gates, inp over a1/a2 and inn under b1/b2
    set span [pad_span $half_pair_fingers $l(pair)]
    foreach unit {a1 a2} {
        rect metal1 [expr {$pair_x($unit) - $span}] [expr {$pair_top + [dict get $pad_inner nfet]}] \
            [expr {$pair_x($unit) + $span}] [expr {$pair_top + 0.86}]
        drop $pair_x($unit) [expr {$pair_top + 0.36}] [expr {$pair_top + 0.82}]
    }
    rect metal2 [expr {$pair_x(a1) - $span}] [lindex $gate_strip 0] [expr {$pair_x(a2) + $span}] [lindex $gate_strip 1]
    via2 [expr {$inp_x - 0.14}] [expr {$pair_top + 0.62}] [expr {$inp_x + 0.14}] [expr {$pair_top + 0.9}]
    rect metal3 [expr {$inp_x - 0.6}] 0 [expr {$inp_x + 0.6}] [lindex $gate_strip 1]

    set inn_low [lindex $inn_pad 0]
    rect metal1 [expr {$pair_x(b1) - $span}] [expr {$inn_low + 0.05}] \
        [expr {$pair_x(b2) + $span}] [expr {$pair_bottom - [dict get $pad_inner nfet]}]
    rect metal2 [expr {$inn_x - 1.3}] $inn_low [expr {$inn_x + 0.6}] [lindex $inn_pad 1]
    via1 [expr {$inn_x - 1.13}] [expr {$inn_low + 0.22}] [expr {$inn_x - 0.87}] [expr {$inn_low + 0.48}]
    via2 [expr {$inn_x - 0.14}] [expr {$inn_low + 0.21}] [expr {$inn_x + 0.14}] [expr {$inn_low + 0.49}]
    rect metal3 [expr {$inn_x - 0.6}] 0 [expr {$inn_x + 0.6}] [lindex $inn_pad 1]

    # Pair side taps, tied down to the vss row
    foreach x [list $left_tap $right_tap] {
        tap p $x $pair_bottom [expr {$x + 0.34}] $pair_top
        rect metal1 [expr {$x - 0.06}] 2.0 [expr {$x + 0.4}] $pair_top
    }

    # Loads MC1 MF1 and MF2 MC2, mirrored about the middle
    set fixed_params [list w $finger(fixed) l $l(fixed) nf $nf(fixed) guard 0]
    set cmfb_params [list w $finger(cmfb) l $l(cmfb) nf $nf(cmfb) guard 0]
    set fixed_span [pad_span $nf(fixed) $l(fixed)]
    set cmfb_span [pad_span $nf(cmfb) $l(cmfb)]
    set pad_top [expr {$load_bottom - [dict get $pad_inner pfet]}]
    set rfixed_generator [resistor_generator $rw(rfixed)]
    set rcmfb_generator [resistor_generator $rw(rcmfb)]
    set rfixed_half [half_body $rl(rfixed)]
    set rcmfb_half [half_body $rl(rcmfb)]
    set rcmfb_head [head_half_width $rw(rcmfb)]
    set rfixed_head [head_half_width $rw(rfixed)]
    set bottom_head [list [expr {$resistor_bottom + 0.03}] [expr {$resistor_bottom + 2.135}]]

    foreach side {1 2} sign {-1 1} channel [list $left_channel $right_channel] drain {outp outn} {
        set mf_x [expr {$middle + $sign * ($middle - $mf1_x)}]
        set mc_x [expr {$middle + $sign * ($middle - $mc1_x)}]
        set mc_column [expr {$middle + $sign * ($middle - $mc1_column)}]
        set rf_x [expr {$middle + $sign * $rfixed_offset}]
        set tap_x [expr {$middle + $sign * $well_tap_offset}]

        place xmf$side sky130_fd_pr__pfet_01v8 $fixed_params $mf_x $fixed_y
        place xmc$side sky130_fd_pr__pfet_01v8 $cmfb_params $mc_x $cmfb_y

        # Gates to vbp and vcmfb
        rect metal1 [expr {$mf_x - $fixed_span}] [expr {[lindex $vbp 0] + 0.2}] [expr {$mf_x + $fixed_span}] $pad_top
        drop $mf_x [expr {[lindex $vbp 0] + 0.2}] [expr {[lindex $vbp 0] + 0.66}]
        rect metal1 [expr {$mc_x - $cmfb_span}] [expr {[lindex $vcmfb 0] + 0.2}] [expr {$mc_x + $cmfb_span}] $pad_top
        drop $mc_x [expr {[lindex $vcmfb 0] + 0.3}] [expr {[lindex $vcmfb 0] + 0.76}]

        # Drains to the output through the side channel
        strap_stripes $mf_x $nf(fixed) $l(fixed) 0 {*}$drain_strip
        strap_stripes $mc_x $nf(cmfb) $l(cmfb) 0 {*}$drain_strip
        set inner [expr {$mf_x - $sign * ($fixed_half + 0.3)}]
        set outer [expr {$channel + 0.2 + $sign * 0.3}]
        rect metal2 [expr {min($inner, $outer)}] [lindex $drain_strip 0] [expr {max($inner, $outer)}] [lindex $drain_strip 1]
        rect metal1 $channel [lindex $strip($drain) 0] [expr {$channel + 0.4}] [lindex $drain_strip 1]
        drop [expr {$channel + 0.2}] {*}$drain_strip
        drop [expr {$channel + 0.2}] {*}$strip($drain)

        # Sources up to their resistors. The top gate pads sit 0.05 um beside the
        # stripes, so a source leaves on metal2 and rises in a column between devices.
        strap_stripes $mf_x $nf(fixed) $l(fixed) 1 {*}$source_strip
        strap_stripes $mc_x $nf(cmfb) $l(cmfb) 1 {*}$source_strip
        set first [stripe_x $mf_x $nf(fixed) $l(fixed) [expr {$sign < 0 ? 1 : $nf(fixed) - 1}]]
        rect metal2 [expr {min($first, $rf_x) - 0.25}] [lindex $source_strip 0] [expr {max($first, $rf_x) + 0.25}] [lindex $source_strip 1]
        rect metal2 [expr {min($mc_x, $mc_column) - 0.25}] [lindex $source_strip 0] [expr {max($mc_x, $mc_column) + 0.25}] [lindex $source_strip 1]
        foreach x [list $rf_x $mc_column] {
            rect metal1 [expr {$x - 0.2}] [lindex $source_strip 0] [expr {$x + 0.2}] [expr {[lindex $bottom_head 0] + 0.4}]
            drop $x {*}$source_strip
        }

        # RF straight to vdd
        place xrf$side $rfixed_generator [list l $rl(rfixed) guard 0] $rf_x $rfixed_y
        set rf_head_top [expr {$rfixed_y + $rfixed_half + 2.13}]
        rect metal1 [expr {$rf_x - $rfixed_head}] [expr {$rf_head_top - 0.3}] [expr {$rf_x + $rfixed_head}] [lindex $vdd_via 1]
        drop $rf_x {*}$vdd_via

        # RC as series segments, joined at alternate ends
        set top_head [list [expr {$rcmfb_y + $rcmfb_half + 0.025}] [expr {$rcmfb_y + $rcmfb_half + 2.13}]]
        set rcmfb_bottom_head [list [expr {$rcmfb_y - $rcmfb_half - 2.13}] [expr {$rcmfb_y - $rcmfb_half - 0.025}]]
        for {set index 0} {$index < $segments} {incr index} {
            set x [expr {$mc_column + $sign * $index * $rcmfb_pitch}]
            place xrc${side}_$index $rcmfb_generator [list l $rl(rcmfb) guard 0] $x $rcmfb_y
            if {$index < $segments - 1} {
                set next [expr {$x + $sign * $rcmfb_pitch}]
                set head [expr {$index % 2 == 0 ? $top_head : $rcmfb_bottom_head}]
                rect metal1 [expr {min($x, $next) - $rcmfb_head}] [expr {[lindex $head 0] + 0.3}] \
                    [expr {max($x, $next) + $rcmfb_head}] [expr {[lindex $head 1] - 0.3}]
            } else {
                rect metal1 [expr {$x - $rcmfb_head}] [expr {[lindex $top_head 1] - 0.3}] [expr {$x + $rcmfb_head}] [lindex $vdd_via 1]
                drop $x {*}$vdd_via
            }
        }

        # Well tap to vdd
        tap n [expr {$tap_x - 0.17}] $load_bottom [expr {$tap_x + 0.17}] $load_top
        rect metal1 [expr {$tap_x - 0.2}] $load_bottom [expr {$tap_x + 0.2}] [lindex $vdd_via 1]
        drop $tap_x {*}$vdd_via
    }
    rect nwell [expr {$middle - $well_tap_offset - 0.8}] [lindex $well 0] [expr {$middle + $well_tap_offset + 0.8}] [lindex $well 1]

    # Ports, in the schematic's order
    set pins [dict create \
        inp   [list metal3 [expr {$inp_x - 0.6}] 0 [expr {$inp_x + 0.6}] [lindex $gate_strip 1]] \
        inn   [list metal3 [expr {$inn_x - 0.6}] 0 [expr {$inn_x + 0.6}] [lindex $inn_pad 1]]]
    foreach {name band} [list outp $strip(outp) outn $strip(outn) vcmfb $vcmfb vbp $vbp vbn $vbn vdd $vdd] {
        dict set pins $name [list metal2 0 [lindex $band 0] $width [lindex $band 1]]
    }
    dict set pins vss [list metal2 0 0 $width $vss_top]
    set index 0
    dict for {name pin} $pins {
        lassign $pin layer x1 y1 x2 y2
        set rounded [list $layer]
        foreach value [list $x1 $y1 $x2 $y2] {
            lappend rounded [grid $value]
        }
        dict set pins $name $rounded
        setbox {*}[lrange $rounded 1 end]
        label $name c $layer
        port make [incr index]
    }

    select clear
    setbox 0 0 $width $height
    return [dict create width $width height $height pins $pins]
}

proc draw_transconductor {} {
    return [transconductor::draw]
}
