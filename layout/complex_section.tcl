# Complex section: two integrator rows mirrored about a wiring channel, the capacitor array beside them

set layout_dir [file dirname [file normalize [info script]]]
source [file join $layout_dir transconductor.tcl]
source [file join $layout_dir cmfb.tcl]
source [file join $layout_dir cap_array.tcl]

namespace eval section {
    # wire widths and the via box
    variable track 1.2
    variable pitch 2.4
    variable via 0.8

    # gap between the last unit and the cmfb tile, for the output risers
    variable gap 16.0

    # channel between the rows: eight tracks, top to bottom
    variable tracks {iinp iinn qoutn qoutp ioutp ioutn qinp qinn}
    variable row_offset 11.6

    # space between the rows' right end and the capacitor array
    variable array_gap 12.0
}

proc section::um {value} {
    return [format %.3fum [expr {round($value * 200.0) / 200.0}]]
}

proc section::rect {layer x1 y1 x2 y2} {
    box [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

# via2 or via3 centred on a point
proc section::via {kind x y} {
    variable via
    set half [expr {$via / 2.0}]
    box [um [expr {$x - $half}]] [um [expr {$y - $half}]] [um [expr {$x + $half}]] [um [expr {$y + $half}]]
    sky130::${kind}_draw
}

# Start a cell empty: load reads a .mag of that name from disk if there is one
proc section::fresh {cell} {
    load $cell -silent
    box -2000um -2000um 2000um 2000um
    select area
    delete
    select clear
}

# A metal3 column from y1 to y2 on x, with a via2 at each end
proc section::column {x y1 y2} {
    variable track
    set half [expr {$track / 2.0}]
    rect metal3 [expr {$x - $half}] [expr {min($y1, $y2) - $half}] [expr {$x + $half}] [expr {max($y1, $y2) + $half}]
    via via2 $x $y1
    via via2 $x $y2
}

proc section::place {cell x y {orientation ""}} {
    box [um $x] [um $y] [um $x] [um $y]
    if {$orientation eq ""} {
        getcell $cell
    } else {
        getcell $cell $orientation
    }
}

proc section::pin {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
    port make
}

proc section::span {pins name} {
    lassign [dict get $pins $name] layer x1 y1 x2 y2
    return [list $x1 $y1 $x2 $y2]
}

# One integrator: three units abutted, the cmfb and RL beyond a wiring gap.
# Returns the row's geometry for the section.
proc section::draw_row {unit cmfb} {
    variable gap
    set unit_width [dict get $unit width]
    set unit_pins [dict get $unit pins]
    set cmfb_pins [dict get $cmfb pins]

    fresh integrator_row
    for {set k 0} {$k < 3} {incr k} {
        place transconductor [expr {$k * $unit_width}] 0
    }
    set right [expr {3 * $unit_width}]
    set cmfb_x [expr {$right + $gap}]
    place cmfb_rl $cmfb_x 0

    # vss, outp and outn bridge the gap; each strap and its cmfb pin overlap in y
    foreach net {vss outp outn} {
        lassign [span $unit_pins $net] - y1 - y2
        lassign [span $cmfb_pins $net] - c1 - c2
        rect metal2 $right [expr {min($y1, $c1)}] $cmfb_x [expr {max($y2, $c2)}]
    }

    # vbn steps down to the cmfb pin 2 um before the tile, clear of its vcm pin
    lassign [span $unit_pins vbn] - y1 - y2
    lassign [span $cmfb_pins vbn] - c1 - c2
    rect metal2 $right [expr {min($y1, $c1)}] [expr {$cmfb_x - 2.0}] [expr {max($y2, $c2)}]
    rect metal2 [expr {$cmfb_x - 2.0}] $c1 $cmfb_x $c2

    # vdd strap runs on over the cmfb tile, and a metal3 drop meets the tile's vdd
    set width [expr {$cmfb_x + [dict get $cmfb width]}]
    lassign [span $unit_pins vdd] - y1 - y2
    rect metal2 $right $y1 $width $y2
    lassign [span $cmfb_pins vdd] - c1 - c2
    column [expr {$width - 3.0}] [expr {($c1 + $c2) / 2.0}] [expr {($y1 + $y2) / 2.0}]

    return [dict create width $width height [dict get $unit height] right $right cmfb_x $cmfb_x]
}

# Track centres in the channel, from 8.4 um down to -8.4 um
proc section::track_y {net} {
    variable tracks
    variable pitch
    set k [lsearch -exact $tracks $net]
    if {$k < 0} {
        error "section: no channel track for $net"
    }
    return [expr {(3.5 - $k) * $pitch}]
}

proc section::draw_track {net x1 x2} {
    variable track
    set y [track_y $net]
    rect metal2 $x1 [expr {$y - $track / 2.0}] $x2 [expr {$y + $track / 2.0}]
}

# A metal3 drop from y_from to a channel track. A unit's input stub is
# metal3 already, so only a drop from a metal2 bridge takes a via at y_from.
proc section::drop {x y_from net {via_from 0}} {
    variable track
    set y [track_y $net]
    if {$via_from} {
        column $x $y_from $y
        return
    }
    set half [expr {$track / 2.0}]
    rect metal3 [expr {$x - $half}] [expr {min($y_from, $y) - $half}] [expr {$x + $half}] [expr {max($y_from, $y) + $half}]
    via via2 $x $y
}

proc section::draw {} {
    variable row_offset
    variable array_gap
    variable track

    set unit [draw_transconductor]
    set cmfb [draw_cmfb]
    set array [draw_cap_array]
    set row [draw_row $unit $cmfb]
    set unit_pins [dict get $unit pins]
    set cmfb_pins [dict get $cmfb pins]
    set unit_width [dict get $unit width]
    set height [dict get $row height]
    set right [dict get $row right]
    set cmfb_x [dict get $row cmfb_x]
    set row_width [dict get $row width]

    fresh complex_section

    # I row above the channel, Q row mirrored below it
    place integrator_row 0 $row_offset
    place integrator_row 0 [expr {-$row_offset - $height}] v
    set y_i [list apply {{offset y} {expr {$offset + $y}}} $row_offset]
    set y_q [list apply {{offset y} {expr {-$offset - $y}}} $row_offset]

    # unit inputs: Gi from the section inputs, the Gc units crossed in I and
    # straight in Q
    set inputs {
        i {0 {inp iinp inn iinn} 1 {inp qoutn inn qoutp} 2 {inp qoutn inn qoutp}}
        q {0 {inp qinp inn qinn} 1 {inp ioutp inn ioutn} 2 {inp ioutp inn ioutn}}
    }
    dict for {side units} $inputs {
        set edge [expr {$side eq "i" ? $row_offset + 0.5 : -$row_offset - 0.5}]
        dict for {k pins} $units {
            dict for {pin net} $pins {
                lassign [span $unit_pins $pin] x1 - x2 -
                set x [expr {$k * $unit_width + ($x1 + $x2) / 2.0}]
                drop $x $edge $net
            }
        }
    }

    # channel tracks: section inputs under the Gi units, outputs on to the array
    set array_x [expr {$row_width + $array_gap}]
    foreach net {iinp iinn qinp qinn} {
        draw_track $net 2.0 [expr {$unit_width - 6.0}]
    }
    # each output track ends at its own column in the array gap, which rises
    # on metal3 to the array's metal4 pin
    set array_y [expr {round(-[array_pin_y $array] / 0.5) * 0.5}]
    set columns {qoutn 2.5 qoutp 5.0 ioutp 7.5 ioutn 10.0}
    dict for {net offset} $columns {
        set x [expr {$row_width + $offset}]
        draw_track $net [expr {$unit_width + 10.0}] [expr {$x + $track / 2.0}]
        lassign [span [dict get $array pins] $net] - y1 - y2
        set y [expr {$array_y + ($y1 + $y2) / 2.0}]
        drop $x $y $net
        via via3 $x $y
        rect metal4 [expr {$x - $track / 2.0}] [expr {$array_y + $y1}] $array_x [expr {$array_y + $y2}]
    }
    place cap_array $array_x $array_y

    # outputs rise from the row bridges in the gap to their tracks
    set risers {i outp ioutp 2.5 i outn ioutn 5.0 q outp qoutp 7.5 q outn qoutn 10.0}
    foreach {side pin net offset} $risers {
        lassign [span $unit_pins $pin] - y1 - y2
        set y [{*}[set y_$side] [expr {($y1 + $y2) / 2.0}]]
        drop [expr {$right + $offset}] $y $net 1
    }

    # vcm runs from one cmfb pin to the other across the channel
    lassign [span $cmfb_pins vcm] x1 y1 x2 y2
    set x [expr {$cmfb_x + ($x1 + $x2) / 2.0}]
    column $x [{*}$y_i [expr {($y1 + $y2) / 2.0}]] [{*}$y_q [expr {($y1 + $y2) / 2.0}]]
    pin vcm metal3 [expr {$x - 0.6}] -0.6 [expr {$x + 0.6}] 0.6

    # bias and supplies join the two rows in columns left of the units
    set columns {vbn 3.0 vbp 6.0 vdd 9.0 vss 12.0}
    dict for {net offset} $columns {
        lassign [span $unit_pins $net] - y1 - y2
        set x [expr {-$offset}]
        rect metal2 [expr {$x - 0.6}] [{*}$y_i $y1] 0 [{*}$y_i $y2]
        rect metal2 [expr {$x - 0.6}] [{*}$y_q $y2] 0 [{*}$y_q $y1]
        column $x [{*}$y_i [expr {($y1 + $y2) / 2.0}]] [{*}$y_q [expr {($y1 + $y2) / 2.0}]]
        dict set column_x $net $x
    }
    foreach net {vbn vbp vdd} {
        set x [dict get $column_x $net]
        pin $net metal3 [expr {$x - 0.6}] -0.6 [expr {$x + 0.6}] 0.6
    }

    # section input and output ports on their tracks
    foreach net {iinp iinn qinp qinn} {
        set y [track_y $net]
        pin $net metal2 2.0 [expr {$y - $track / 2.0}] 4.0 [expr {$y + $track / 2.0}]
    }
    foreach net {qoutn qoutp ioutp ioutn} {
        set y [track_y $net]
        pin $net metal2 [expr {$row_width - 8.0}] [expr {$y - $track / 2.0}] [expr {$row_width - 6.0}] [expr {$y + $track / 2.0}]
    }

    # the array's vss strap runs under the Q row to the vss column
    set x [dict get $column_x vss]
    lassign [span [dict get $array pins] vss] - y1 - y2
    set y1 [expr {$array_y + $y1}]
    set y2 [expr {$array_y + $y2}]
    rect metal2 [expr {$x - 0.6}] $y1 [expr {$array_x + 1.0}] $y2
    rect metal3 [expr {$x - 0.6}] [expr {($y1 + $y2) / 2.0 - 0.6}] [expr {$x + 0.6}] 0.6
    via via2 $x [expr {($y1 + $y2) / 2.0}]
    pin vss metal3 [expr {$x - 0.6}] -0.6 [expr {$x + 0.6}] 0.6

    # trim pins on the array's switch gates
    foreach net {b0 b1 b2 b3 b4} {
        lassign [span [dict get $array pins] $net] x1 y1 x2 y2
        pin $net metal2 [expr {$array_x + $x1}] [expr {$array_y + $y1}] [expr {$array_x + $x2}] [expr {$array_y + $y1 + 1.5}]
    }

    # loop pins: each unit row's vcmfb strap, each cmfb's output
    lassign [span $unit_pins vcmfb] - y1 - y2
    pin icmfb_in metal2 2.0 [{*}$y_i $y1] 4.0 [{*}$y_i $y2]
    pin qcmfb_in metal2 2.0 [{*}$y_q $y2] 4.0 [{*}$y_q $y1]
    lassign [span $cmfb_pins vcmfb] x1 y1 x2 y2
    pin icmfb_out metal2 [expr {$cmfb_x + $x1}] [{*}$y_i $y1] [expr {$cmfb_x + $x2}] [{*}$y_i $y2]
    pin qcmfb_out metal2 [expr {$cmfb_x + $x1}] [{*}$y_q $y2] [expr {$cmfb_x + $x2}] [{*}$y_q $y1]
}

# Middle of the array's four output pins, in the array's own coordinates
proc section::array_pin_y {array} {
    set sum 0.0
    foreach net {ioutp ioutn qoutp qoutn} {
        lassign [span [dict get $array pins] $net] - y1 - y2
        set sum [expr {$sum + ($y1 + $y2) / 2.0}]
    }
    return [expr {$sum / 4.0}]
}
