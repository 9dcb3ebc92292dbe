# Regroup Magic's per-finger extraction into the schematic's finger groups

namespace eval fingers {}

# SPICE value with an optional scale suffix, such as 0.47735f
proc fingers::number {text} {
    set scales {t 1e12 g 1e9 meg 1e6 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15 a 1e-18}
    set pattern {^([-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?)(meg|[tgkmunpfa])?$}
    if {![regexp -nocase $pattern $text -> mantissa suffix]} {
        error "fingers: '$text' is not a number"
    }
    if {$suffix eq ""} {
        return [expr {double($mantissa)}]
    }
    return [expr {$mantissa * [dict get $scales [string tolower $suffix]]}]
}

# One device line as a dict: kind, name, nets, model and params
proc fingers::parse {line} {
    set words [regexp -all -inline {\S+} $line]
    set name [lindex $words 0]
    if {[string match -nocase {c*} $name]} {
        if {[llength $words] != 4} {
            error "fingers: unparsed capacitor: $line"
        }
        return [dict create kind capacitor name $name nets [lrange $words 1 2] \
            model {} params [dict create c [number [lindex $words 3]]]]
    }
    if {![string match -nocase {x*} $name]} {
        error "fingers: unparsed line: $line"
    }
    set index [lsearch -regexp $words {^sky130_fd_pr__}]
    if {$index < 0} {
        error "fingers: no kit model in: $line"
    }
    set model [lindex $words $index]
    set nets [lrange $words 1 [expr {$index - 1}]]
    set params [dict create]
    foreach word [lrange $words [expr {$index + 1}] end] {
        if {![regexp {^([^=]+)=(.+)$} $word -> key value]} {
            error "fingers: unparsed parameter '$word' in: $line"
        }
        dict set params [string tolower $key] $value
    }
    switch -regexp -- $model {
        {^sky130_fd_pr__[np]fet_} {
            set kind mos
            set needed {ad as pd ps w l}
            set terminals 4
        }
        {^sky130_fd_pr__res_} {
            set kind resistor
            set needed {l}
            set terminals 3
        }
        {^sky130_fd_pr__cap_mim_} {
            set kind mim
            set needed {l w}
            set terminals 2
        }
        default {
            error "fingers: unknown device $model in: $line"
        }
    }
    if {[llength $nets] != $terminals} {
        error "fingers: $kind with [llength $nets] terminals in: $line"
    }
    foreach key $needed {
        if {![dict exists $params $key]} {
            error "fingers: no $key in: $line"
        }
    }
    dict for {key value} $params {
        dict set params $key [number $value]
    }
    return [dict create kind $kind name $name nets $nets model $model params $params]
}

# Ports and body of one .subckt, continuation lines joined
proc fingers::cell {text cell} {
    set joined [regsub -all {\n\+} $text " "]
    set before {}
    set body {}
    set after {}
    set state before
    foreach line [split $joined \n] {
        set first [string tolower [lindex [regexp -inline {\S+} $line] 0]]
        if {$state eq "before" && $first eq ".subckt" && [lindex $line 1] eq $cell} {
            set ports [lrange $line 2 end]
            set state body
            continue
        }
        if {$state eq "body" && $first eq ".ends"} {
            set state after
            continue
        }
        lappend $state $line
    }
    if {$state eq "before"} {
        error "fingers: no .subckt $cell"
    }
    if {$state eq "body"} {
        error "fingers: no .ends after .subckt $cell"
    }
    return [dict create ports $ports before $before body $body after $after]
}

proc fingers::device_line {line} {
    expr {[string trim $line] ne "" && ![string match {\**} [string trim $line]]}
}

# Fingers of the same model, gate, body, l and w between the same two nets
# become one device. A finger turned round puts its ad on the group's source.
proc fingers::regroup {body} {
    set groups [dict create]
    set result {}
    foreach line $body {
        if {![device_line $line]} {
            lappend result [list line $line]
            continue
        }
        set device [parse $line]
        if {[dict get $device kind] ne "mos"} {
            lappend result [list line $line]
            continue
        }
        set params [dict get $device params]
        foreach key {m nf mult} {
            if {[dict exists $params $key]} {
                error "fingers: expected one device per finger, found $key= in: $line"
            }
        }
        foreach key [dict keys $params] {
            if {$key ni {ad as pd ps w l}} {
                error "fingers: unexpected parameter $key= in: $line"
            }
        }
        lassign [dict get $device nets] drain gate source body_net
        set model [dict get $device model]
        set length [dict get $params l]
        set width [dict get $params w]
        set key [list $model $gate $body_net [format %.6g $length] [format %.6g $width] \
            {*}[lsort [list $drain $source]]]

        if {![dict exists $groups $key]} {
            dict set groups $key [dict create name [dict get $device name] drain $drain \
                gate $gate source $source body $body_net model $model l $length \
                w 0.0 ad 0.0 as 0.0 pd 0.0 ps 0.0 count 0]
            lappend result [list group $key]
        }
        set group [dict get $groups $key]
        if {$drain eq [dict get $group drain]} {
            set sums {ad ad as as pd pd ps ps}
        } else {
            set sums {ad as as ad pd ps ps pd}
        }
        foreach {from to} $sums {
            dict set group $to [expr {[dict get $group $to] + [dict get $params $from]}]
        }
        dict set group w [expr {[dict get $group w] + $width}]
        dict incr group count
        dict set groups $key $group
    }

    set lines {}
    foreach entry $result {
        lassign $entry type value
        if {$type eq "line"} {
            lappend lines $value
            continue
        }
        set group [dict get $groups $value]
        set words [list [dict get $group name] [dict get $group drain] [dict get $group gate] \
            [dict get $group source] [dict get $group body] [dict get $group model]]
        foreach key {ad pd as ps w l} {
            lappend words "$key=[format %.10g [dict get $group $key]]"
        }
        lappend words "nf=[dict get $group count]"
        lappend lines [join $words " "]
    }
    return $lines
}

# Per-net and per-group sums of what a regrouping must keep
proc fingers::totals {body} {
    set totals [dict create]
    foreach line $body {
        if {![device_line $line]} {
            continue
        }
        set device [parse $line]
        set params [dict get $device params]
        set nets [dict get $device nets]
        set model [dict get $device model]
        switch -- [dict get $device kind] {
            mos {
                lassign $nets drain gate source body
                set count 1
                if {[dict exists $params nf]} {
                    set count [dict get $params nf]
                }
                set width [dict get $params w]
                set length [dict get $params l]
                foreach {net area perimeter} [list $drain [dict get $params ad] [dict get $params pd] \
                    $source [dict get $params as] [dict get $params ps]] {
                    add totals $net junction_area $area
                    add totals $net junction_perimeter $perimeter
                    add totals $net diffusion_fingers $count
                    add totals $net diffusion_width $width
                }
                add totals $gate gate_fingers $count
                add totals $gate gate_width $width
                add totals $body body_fingers $count
                set group [list $model $gate $body [format %.6g $length] \
                    [format %.6g [expr {$width / $count}]] {*}[lsort [list $drain $source]]]
                add totals "finger group" $group fingers $count
                add totals "finger group" $group width $width
            }
            resistor {
                lassign $nets first second body
                foreach net [list $first $second] {
                    add totals $net "length $model" [dict get $params l]
                    add totals $net "resistors $model" 1
                }
                add totals $body "resistor bodies" 1
            }
            mim {
                foreach net $nets {
                    add totals $net "mim area" [expr {[dict get $params l] * [dict get $params w]}]
                    add totals $net "mim units" 1
                }
            }
            capacitor {
                foreach net $nets {
                    add totals $net capacitance [dict get $params c]
                    add totals $net capacitors 1
                }
            }
        }
    }
    return $totals
}

proc fingers::add {name args} {
    upvar 1 $name totals
    set key [lrange $args 0 end-1]
    set value [lindex $args end]
    if {[dict exists $totals $key]} {
        set value [expr {[dict get $totals $key] + $value}]
    }
    dict set totals $key $value
}

# Differences between two sets of totals, beyond rounding of the written values
proc fingers::differences {before after} {
    set found {}
    foreach key [lsort -unique [concat [dict keys $before] [dict keys $after]]] {
        set old [expr {[dict exists $before $key] ? [dict get $before $key] : 0.0}]
        set new [expr {[dict exists $after $key] ? [dict get $after $key] : 0.0}]
        if {abs($new - $old) > 1e-6 * max(abs($old), abs($new))} {
            lappend found "[join $key " "]: [format %.6g $old] -> [format %.6g $new]"
        }
    }
    return $found
}

# ngspice reads '#' in Magic's internal net names badly
proc fingers::rename {text} {
    string map {# h} $text
}

# Renamed lines, failing where two nets would get one name
proc fingers::rename_lines {ports body} {
    set nets $ports
    foreach line $body {
        if {[device_line $line]} {
            lappend nets {*}[dict get [parse $line] nets]
        }
    }
    set origin [dict create]
    foreach net [lsort -unique $nets] {
        set new [rename $net]
        if {[dict exists $origin $new]} {
            error "fingers: nets $net and [dict get $origin $new] both become $new"
        }
        dict set origin $new $net
    }
    set lines {}
    foreach line $body {
        if {[device_line $line]} {
            set line [rename $line]
        }
        lappend lines $line
    }
    return $lines
}

proc fingers::convert {extracted schematic cell} {
    set order [dict get [cell $schematic $cell] ports]
    set layout [cell $extracted $cell]
    set ports [dict get $layout ports]
    if {[lsort $order] ne [lsort $ports]} {
        error "fingers: ports differ, schematic {$order}, layout {$ports}"
    }
    set body [dict get $layout body]

    set lines [rename_lines $ports [regroup $body]]

    set before [totals [rename_lines $ports $body]]
    set after [totals $lines]
    set found [differences $before $after]
    if {[llength $found] > 0} {
        error "fingers: regrouping changed [llength $found] totals:\n[join [lrange $found 0 19] \n]"
    }

    return [join [concat [dict get $layout before] [list ".subckt $cell $order"] $lines \
        [list .ends] [dict get $layout after]] \n]
}

proc fingers::read {path} {
    set channel [open $path r]
    set text [::read $channel]
    close $channel
    return $text
}

if {[info exists argv0] && [file tail $argv0] eq "fingers.tcl"} {
    if {[llength $argv] != 3} {
        puts stderr "usage: tclsh fingers.tcl EXTRACTED SCHEMATIC CELL"
        exit 2
    }
    lassign $argv extracted schematic cell
    if {[catch {fingers::convert [fingers::read $extracted] [fingers::read $schematic] $cell} text]} {
        puts stderr $text
        exit 1
    }
    puts "* $cell: Magic's per-finger extraction regrouped into finger groups by layout/fingers.tcl"
    puts $text
}
