# Trim capacitor array of one complex section (sky130, Magic): four trim_cap nodes and their switches

namespace eval cap_array {
    # Unit map, top row first, one character per cap_mim_m3_1 unit (14 x 14 um):
    #   .        dummy, both plates on vss
    #   A B C D  fixed unit of ioutp, ioutn, qoutp, qoutn
    #   a-e      ioutp bank bits 0-4
    #   f-j      ioutn bank bits 0-4
    #   k-o      qoutp bank bits 0-4
    #   p-t      qoutn bank bits 0-4
    # A row holds one path, ioutp with ioutn or qoutp with qoutn, so that the
    # bank tracks under it carry that path's nets alone. Within a row the n
    # node's units mirror the p node's about the vertical axis, and every unit
    # but bit 0 has a partner of the same kind mirrored through the centre, so
    # p and n have equal first and second moments up to bit 0's single unit.
    # I rows lie 7.5, 4.5, 2.5 and 1.5 pitches either side of the centre and
    # Q rows 6.5, 5.5, 3.5 and 0.5, with the dummies placed so that I and Q
    # get equal second moments too. Bit 0's mirror slot is a dummy.
    # Each Q row repeats an I row letter for letter, or with p and n
    # exchanged (I rows 7.5, 2.5, 4.5 and 1.5 with Q rows 6.5, 5.5, 0.5 and
    # 3.5), so that the two paths' bank tracks have the same lengths and
    # their units the same neighbours within the row. A bank track runs from
    # its row's leftmost unit of the bit to the right edge and loads the bank,
    # so a bit's units in a row sit close together.
    # Each node has 20 fixed units. The eight dummies at the ends of each
    # path's rows take the slots of two more mirrored pairs per node, left out
    # because the drawn array's wiring and bottom plates took about three trim
    # codes.
    variable map {
        ................
        ..ABeAeBAjBjAB..
        ..CDoCoDCtDtCD..
        ..mstntqlosonr..
        .jBjBABfaABAeAe.
        .sDCrttnsoomDCn.
        ..hdeiebgjdjic..
        .dABceeidjjhABi.
        .oCoCDCkpDCDtDt.
        .tDtDCD..CDCoCo.
        .iBAhjjdieecBAd.
        ..cijdjgbeiedh..
        .nCDmoosnttrCDs.
        .eAeABA..BABjBj.
        ..rnosolqtntsm..
        ..DCtDtCDoCoDC..
        ..BAjBjABeAeBA..
        ................
    }

    # Generator parameters of one unit. The top-plate contact covers a fifth
    # of the plate (ccov 20): a full metal4 plate adds 13 fF per unit over the
    # bottom plate in Magic's extraction and couples neighbouring units.
    variable unit {w 14 l 14 ccov 20}

    variable nodes {ioutp ioutn qoutp qoutn}
    variable fixed_chars {A B C D}
    variable bank_chars {abcde fghij klmno pqrst}

    # The node wired up in each row, top row first; the other one is wired
    # down. Each channel between rows carries the up bus of the row below and
    # the down bus of the row above, and this choice gives five channels of I
    # and Q of the same sign and five of opposite signs, so that the buses'
    # I-to-Q coupling cancels. Every bus also has another node's bus beside
    # it, and the Q path gets one channel of its own p and n more than the I
    # path, the least this order of rows allows.
    variable up {p p p p p n n p p n n p n n n n}

    # Switch widths per bank bit; bit 4 (W 8, nf 2) is drawn as two W 4 devices
    variable switch_w {0.5 1 2 4 {4 4}}

    # Array pitch and origin (um)
    variable pitch_x 17.2
    variable pitch_y 18.2
    variable x0 20.0
    variable y0 27.5

    # Left edge: vss line (m3) and one metal5 trunk per node. A metal5 vss
    # shield stands between the I and Q trunks, whose side coupling nothing
    # else in the array cancels (7 fF of the uncancelled coupling without it).
    variable vss_line {0.8 2.0}
    variable trunk {ioutp {2.6 4.2} ioutn {6.2 7.8} qoutp {12.6 14.2} qoutn {16.2 17.8}}
    variable trunk_shield {9.4 11.0}

    # Right edge: one metal3 line per bank net, then the fan-out to the
    # switches, in slots: ioutp bits 0-4, ioutn bits 4-0, a vss shield, the
    # same for qoutp and qoutn, and a vss shield. The shields keep the I and Q
    # nets apart (two bank nets side by side coupled ioutn to qoutp by 9 fF),
    # and each node's outer line gets the same vss neighbour.
    variable merge_x0 294.6
    variable merge_pitch 0.8
    variable fanout_y0 13.0
    variable fanout_pitch 0.7
    variable shield_slots {10 21}

    # Switch row
    variable ring_bottom 4.8
    variable group_x {205.0 221.0 237.0 253.0 269.0}
    variable device_pitch 3.0
    variable strap_x1 201.2

    variable width 313.0
    variable height 352.0
}

proc cap_array::grid {value} {
    return [expr {round($value * 200.0) / 200.0}]
}

proc cap_array::setbox {x1 y1 x2 y2} {
    box [format %.3fum [grid $x1]] [format %.3fum [grid $y1]] \
        [format %.3fum [grid $x2]] [format %.3fum [grid $y2]]
}

proc cap_array::rect {layer x1 y1 x2 y2} {
    setbox $x1 $y1 $x2 $y2
    paint $layer
}

# Square via of the given side centred on (x, y)
proc cap_array::via {layer x y side} {
    set half [expr {$side / 2.0}]
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# Bottom-plate track of a row: 0 is vss, then bits 0-4 of the p node and of the n node
proc cap_array::track_y {row_y track} {
    return [expr {$row_y + 1.2 + 1.2 * $track}]
}

# Merge and fan-out slot of a bank net
proc cap_array::net_index {node bit} {
    variable nodes
    set index [lsearch $nodes $node]
    set place [expr {$index % 2 ? 9 - $bit : $bit}]
    return [expr {($index / 2) * 11 + $place}]
}

proc cap_array::slot_bit {slot} {
    set place [expr {$slot % 11}]
    return [expr {$place < 5 ? $place : 9 - $place}]
}

# Units of the map as {node bit row column}, row 0 at the bottom; bit -1 is a
# fixed unit and node "dummy" a dummy. Returns {rows columns units}.
proc cap_array::units {} {
    variable map
    variable nodes
    variable fixed_chars
    variable bank_chars

    set kind [dict create . {dummy -1}]
    foreach node $nodes fixed $fixed_chars bits $bank_chars {
        dict set kind $fixed [list $node -1]
        for {set bit 0} {$bit < 5} {incr bit} {
            dict set kind [string index $bits $bit] [list $node $bit]
        }
    }
    set lines [lreverse [split [string trim [string map {" " ""} $map]] "\n"]]
    set columns [string length [lindex $lines 0]]
    set units {}
    set row 0
    foreach line $lines {
        if {[string length $line] != $columns} {
            error "cap_array: map row $row has [string length $line] units, not $columns"
        }
        for {set column 0} {$column < $columns} {incr column} {
            set char [string index $line $column]
            if {![dict exists $kind $char]} {
                error "cap_array: unknown map character '$char'"
            }
            lappend units [list {*}[dict get $kind $char] $row $column]
        }
        incr row
    }
    return [list [llength $lines] $columns $units]
}

proc draw_cap_array {} {
    return [cap_array::draw]
}

proc cap_array::draw {} {
    foreach name {unit nodes up switch_w pitch_x pitch_y x0 y0 vss_line trunk
            trunk_shield merge_x0 merge_pitch fanout_y0 fanout_pitch ring_bottom group_x device_pitch
            strap_x1 shield_slots width height} {
        variable $name
    }
    load cap_array -silent

    # Start from an empty cell, since a cap_array.mag on the search path is loaded as it is
    setbox -50 -50 [expr {$width + 50}] [expr {$height + 50}]
    select area
    delete
    select clear

    lassign [units] row_count column_count map_units
    set column_last [expr {$column_count - 1}]
    set row_last [expr {$row_count - 1}]

    # Units, top-plate stubs and bottom-plate vias
    set tracks [dict create]
    set buses [dict create]
    foreach entry $map_units {
        lassign $entry node bit row column
        set y [expr {$y0 + $row * $pitch_y}]
        set ring_row [expr {$row == 0 || $row == $row_last}]
        set x [expr {$x0 + $column * $pitch_x}]
        setbox $x $y $x $y
        magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 xc_${row}_$column {*}$unit

        if {$node eq "dummy"} {
            # Dummy: top plate strapped to the bottom-plate contact strip
            rect metal4 [expr {$x + 7.2}] [expr {$y + 6.2}] [expr {$x + 15.5}] [expr {$y + 8.2}]
            if {$ring_row || $column == 0 || $column == $column_last} {
                # Ring bottom plates are chained in metal3 to the vss line
                if {$column == 0} {
                    rect metal3 [lindex $vss_line 0] [expr {$y + 6.2}] [expr {$x + 1.0}] [expr {$y + 8.2}]
                }
                if {$ring_row && $column < $column_last} {
                    rect metal3 [expr {$x + 15.0}] [expr {$y + 6.2}] \
                        [expr {$x + $pitch_x + 1.0}] [expr {$y + 8.2}]
                }
                if {$column == $column_last && $row < $row_last} {
                    rect metal3 [expr {$x + 6.2}] [expr {$y + 14.0}] \
                        [expr {$x + 8.2}] [expr {$y + $pitch_y + 0.4}]
                }
                continue
            }
            set track 0
        } else {
            set parity [expr {[lsearch $nodes $node] % 2 ? "n" : "p"}]
            if {[lindex $up [expr {$row_last - 1 - $row}]] eq $parity} {
                rect metal4 [expr {$x + 6.2}] [expr {$y + 13.5}] [expr {$x + 8.2}] [expr {$y + 15.6}]
                set slot up
            } else {
                rect metal4 [expr {$x + 6.2}] [expr {$y - 1.2}] [expr {$x + 8.2}] [expr {$y + 0.9}]
                set slot down
            }
            if {[dict exists $buses $row $slot] && [dict get $buses $row $slot] ne $node} {
                error "cap_array: row $row has two nodes wired $slot"
            }
            dict set buses $row $slot $node
            if {$bit < 0} {
                set track 0
            } else {
                set track [expr {1 + $bit + 5 * ([lsearch $nodes $node] % 2)}]
                set net [net_index $node $bit]
                dict lappend tracks [list $row $track] [list $net $x]
            }
        }
        if {$track == 0} {
            dict lappend tracks [list $row 0] [list vss $x]
        }
        # The plate's own metal3 does not count as via cover across the hierarchy
        via metal3 [expr {$x + 14.65}] [track_y $y $track] 0.5
        via via2 [expr {$x + 14.65}] [track_y $y $track] 0.3
    }

    # Bottom-plate tracks: vss runs left to the vss line, bank nets run right
    set net_top [dict create]
    dict for {key units} $tracks {
        lassign $key row track
        set y [expr {$y0 + $row * $pitch_y}]
        set yc [track_y $y $track]
        set xs {}
        foreach entry $units {
            if {[lindex $entry 0] ne [lindex $units 0 0]} {
                error "cap_array: row $row puts two nets on track $track"
            }
            lappend xs [expr {[lindex $entry 1] + 14.65}]
        }
        set xs [lsort -real $xs]
        if {$track == 0} {
            set x_right [expr {[lindex $xs end] + 0.5}]
            rect metal2 [lindex $vss_line 0] [expr {$yc - 0.2}] $x_right [expr {$yc + 0.2}]
            via via2 [expr {([lindex $vss_line 0] + [lindex $vss_line 1]) / 2.0}] $yc 0.3
        } else {
            set net [lindex $units 0 0]
            set xm [expr {$merge_x0 + $net * $merge_pitch}]
            rect metal2 [expr {[lindex $xs 0] - 0.5}] [expr {$yc - 0.2}] [expr {$xm + 0.4}] [expr {$yc + 0.2}]
            via via2 [expr {$xm + 0.2}] $yc 0.3
            if {![dict exists $net_top $net] || [dict get $net_top $net] < $yc} {
                dict set net_top $net $yc
            }
        }
    }

    # Top-plate buses, each the same length, with a via4 onto its node's trunk
    set trunk_left [lindex [dict get $trunk ioutp] 0]
    set bus_right [expr {$x0 + ($column_last - 1) * $pitch_x + 8.2}]
    set trunk_bottom 1e9
    set trunk_top -1e9
    dict for {row slots} $buses {
        set y [expr {$y0 + $row * $pitch_y}]
        dict for {slot node} $slots {
            if {$slot eq "up"} {
                set yc [expr {$y + 15.2}]
            } else {
                set yc [expr {$y - 0.8}]
            }
            lassign [dict get $trunk $node] tx1 tx2
            rect metal4 $trunk_left [expr {$yc - 0.4}] $bus_right [expr {$yc + 0.4}]
            rect metal4 $tx1 [expr {$yc - 0.8}] $tx2 [expr {$yc + 0.8}]
            via via4 [expr {($tx1 + $tx2) / 2.0}] $yc 1.18
            set trunk_bottom [expr {min($trunk_bottom, $yc - 0.8)}]
            set trunk_top [expr {max($trunk_top, $yc + 0.8)}]
        }
    }
    foreach node $nodes {
        lassign [dict get $trunk $node] tx1 tx2
        rect metal5 $tx1 $trunk_bottom $tx2 $trunk_top
    }

    # Trunk shield, tied down to each row's vss strap
    lassign $trunk_shield sx1 sx2
    set sx [expr {($sx1 + $sx2) / 2.0}]
    rect metal5 $sx1 [expr {$y0 + 6.4}] $sx2 [expr {$y0 + $row_last * $pitch_y + 8.0}]
    for {set row 0} {$row <= $row_last} {incr row} {
        set yc [expr {$y0 + $row * $pitch_y + 7.2}]
        via via3 $sx $yc 0.4
        rect metal4 $sx1 [expr {$yc - 0.8}] $sx2 [expr {$yc + 0.8}]
        via via4 $sx $yc 1.18
    }

    # vss line on the left, down to the strap
    set y_top [expr {$y0 + $row_last * $pitch_y + 8.2}]
    rect metal3 [lindex $vss_line 0] 1.6 [lindex $vss_line 1] $y_top
    via via2 [expr {([lindex $vss_line 0] + [lindex $vss_line 1]) / 2.0}] 2.15 0.3

    # Switches: source to the vss rail, drain up to its fan-out line, gates per bit.
    # Offsets from the device centre follow the kit generator's nf 1 layout with
    # the gate contacted below only (topc 0), which shifts the diffusion up 0.155.
    set rail_x1 [expr {$strap_x1 - 1.2}]
    set rail_x2 0
    set pins [dict create]
    set switch_drains [dict create]
    for {set bit 0} {$bit < 5} {incr bit} {
        set widths [lindex $switch_w $bit]
        set device 0
        set gx [lindex $group_x $bit]
        foreach node $nodes {
            foreach w $widths {
                set ox [expr {$gx + $device * $device_pitch}]
                set oy [expr {$ring_bottom + $w / 2.0 + 0.715}]
                set top [expr {$oy + $w / 2.0}]
                setbox [expr {$ox - 0.79}] [expr {$oy - $w / 2.0 - 0.63}] [expr {$ox - 0.79}] [expr {$oy - $w / 2.0 - 0.63}]
                magic::gencell sky130::sky130_fd_pr__nfet_01v8 xs_${node}_${bit}_$device \
                    w $w l 0.15 nf 1 topc 0 viagl 100

                # Source and guard ring to the rail
                rect metal1 [expr {$ox - 0.905}] [expr {$top + 0.4}] [expr {$ox - 0.675}] [expr {$top + 1.25}]
                rect metal1 [expr {$ox - 0.905}] [expr {$top + 0.95}] [expr {$ox - 0.105}] [expr {$top + 1.25}]
                rect metal1 [expr {$ox - 0.335}] $top [expr {$ox - 0.105}] 11.8
                rect metal1 [expr {$ox - 0.6}] 11.2 [expr {$ox - 0.105}] 11.8
                via via1 [expr {$ox - 0.35}] 11.5 0.3

                # Drain up to the fan-out line
                set net [net_index $node $bit]
                set yf [expr {$fanout_y0 + $net * $fanout_pitch}]
                rect metal1 [expr {$ox + 0.105}] $top [expr {$ox + 0.335}] [expr {$yf + 0.25}]
                rect metal1 [expr {$ox + 0.105}] [expr {$yf - 0.25}] [expr {$ox + 0.5}] [expr {$yf + 0.25}]
                via via1 [expr {$ox + 0.3}] $yf 0.3
                dict lappend switch_drains $net [expr {$ox + 0.105}]

                # Gate down to the bit's gate line
                rect metal1 [expr {$ox - 0.145}] 3.8 [expr {$ox + 0.145}] [expr {$ring_bottom + 0.6}]
                set rail_x2 [expr {max($rail_x2, $ox + 1.0)}]
                incr device
            }
        }

        # Gate line and b pin
        set stub_x [expr {$gx + ($device - 1) * $device_pitch + 1.5}]
        rect metal1 [expr {$gx - 0.5}] 3.8 [expr {$stub_x + 1.2}] 4.3
        via via1 [expr {$stub_x + 0.6}] 4.05 0.3
        rect metal2 $stub_x 0 [expr {$stub_x + 1.2}] 4.3
        dict set pins b$bit [list metal2 $stub_x 0 [expr {$stub_x + 1.2}] 4.3]
    }

    # vss rail, its link down to the strap, and the strap. The rail runs on to
    # the bank nets' shields.
    set shield_x [expr {$merge_x0 + [lindex $shield_slots end] * $merge_pitch}]
    rect metal2 $rail_x1 11.0 [expr {$shield_x + 0.4}] 12.0
    rect metal2 $rail_x1 0 $strap_x1 12.0
    rect metal2 0 0 $strap_x1 3.2
    dict set pins vss [list metal2 0 0 $strap_x1 3.2]

    # Bank nets: merge line on the right, fan-out line to the drains. Each
    # bit's merge lines all reach its highest track in either path, because
    # the I and Q rows of a bit lie at different heights and a longer line
    # loads its bank net more.
    set bit_top [dict create]
    dict for {net top} $net_top {
        set bit [slot_bit $net]
        if {![dict exists $bit_top $bit] || [dict get $bit_top $bit] < $top} {
            dict set bit_top $bit $top
        }
    }
    dict for {net -} $net_top {
        set top [dict get $bit_top [slot_bit $net]]
        set xm [expr {$merge_x0 + $net * $merge_pitch}]
        set yf [expr {$fanout_y0 + $net * $fanout_pitch}]
        rect metal3 $xm [expr {$yf - 0.2}] [expr {$xm + 0.4}] [expr {$top + 0.2}]
        via via2 [expr {$xm + 0.2}] $yf 0.3
        set x_left [tcl::mathfunc::min {*}[dict get $switch_drains $net]]
        rect metal2 $x_left [expr {$yf - 0.2}] [expr {$xm + 0.4}] [expr {$yf + 0.2}]
    }

    # Bank nets' shields: a vss merge line from the rail and a vss fan-out line
    set top [tcl::mathfunc::max {*}[dict values $net_top]]
    set x_left [tcl::mathfunc::min {*}[concat {*}[dict values $switch_drains]]]
    foreach slot $shield_slots {
        set xm [expr {$merge_x0 + $slot * $merge_pitch}]
        set yf [expr {$fanout_y0 + $slot * $fanout_pitch}]
        rect metal3 $xm 11.3 [expr {$xm + 0.4}] [expr {$top + 0.2}]
        via via2 [expr {$xm + 0.2}] 11.5 0.3
        rect metal2 $x_left [expr {$yf - 0.2}] [expr {$xm + 0.4}] [expr {$yf + 0.2}]
        via via2 [expr {$xm + 0.2}] $yf 0.3
    }

    # Output pins: equal metal4 stubs from the left edge across all four trunks
    set trunk_right [lindex [dict get $trunk qoutn] 1]
    set pin_y [dict create \
        ioutp [expr {$y0 + 9 * $pitch_y + 10.0}] \
        ioutn [expr {$y0 + 9 * $pitch_y + 2.5}] \
        qoutp [expr {$y0 + 8 * $pitch_y + 10.0}] \
        qoutn [expr {$y0 + 8 * $pitch_y + 2.5}]]
    foreach node $nodes {
        set y1 [dict get $pin_y $node]
        set y2 [expr {$y1 + 2.0}]
        rect metal4 0 $y1 $trunk_right $y2
        lassign [dict get $trunk $node] tx1 tx2
        via via4 [expr {($tx1 + $tx2) / 2.0}] [expr {$y1 + 1.0}] 1.18
        dict set pins $node [list metal4 0 $y1 $trunk_right $y2]
    }

    # Port labels, in the schematic's order
    set order 0
    foreach name {ioutp ioutn qoutp qoutn b0 b1 b2 b3 b4 vss} {
        lassign [dict get $pins $name] layer x1 y1 x2 y2
        setbox $x1 $y1 $x2 $y2
        label $name c $layer
        port make [incr order]
    }

    set result [dict create width $width height $height pins {}]
    foreach name {ioutp ioutn qoutp qoutn b0 b1 b2 b3 b4 vss} {
        lassign [dict get $pins $name] layer x1 y1 x2 y2
        dict set result pins $name [list $layer [grid $x1] [grid $y1] [grid $x2] [grid $y2]]
    }
    return $result
}
