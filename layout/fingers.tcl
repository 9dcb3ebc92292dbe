# Restate Magic's merged finger groups as the schematic draws them, in the schematic's port order

namespace eval fingers {}

# A merged group "w=20 ... M=16" shares one mismatch draw, which the kit
# sizes for one 20 um finger. As "w=320 nf=16" with the junctions summed it
# is the schematic's device, and the kit sizes its mismatch by the whole area.
proc fingers::restate {line} {
    if {![regexp -nocase {^x\S*\s.*sky130_fd_pr__[np]fet_} $line]} {
        return $line
    }
    if {![regexp -nocase {\sM=(\S+)} $line -> count]} {
        return $line
    }
    if {![string is integer -strict $count] || $count < 1} {
        error "fingers: bad multiplier '$count' in: $line"
    }
    set words {}
    foreach word [split [string trim $line]] {
        if {$word eq ""} {
            continue
        }
        if {[regexp -nocase {^M=} $word] || [regexp -nocase {^nf=} $word]} {
            continue
        }
        if {[regexp -nocase {^(w|ad|as|pd|ps)=(\S+)$} $word -> name value]} {
            if {![string is double -strict $value]} {
                error "fingers: $name is not a number in: $line"
            }
            set word "[string tolower $name]=[format %.6g [expr {$value * $count}]]"
        }
        lappend words $word
    }
    lappend words "nf=$count"
    return [join $words " "]
}

# Ports of a .subckt line, continuation lines joined
proc fingers::subckt_ports {text cell} {
    set joined [regsub -all {\n\+} $text " "]
    foreach line [split $joined \n] {
        if {[string tolower [lindex $line 0]] eq ".subckt" && [lindex $line 1] eq $cell} {
            return [lrange $line 2 end]
        }
    }
    error "fingers: no .subckt $cell"
}

proc fingers::convert {extracted schematic cell} {
    set order [subckt_ports $schematic $cell]
    set ports [subckt_ports $extracted $cell]
    if {[lsort $order] ne [lsort $ports]} {
        error "fingers: ports differ, schematic {$order}, layout {$ports}"
    }
    set joined [regsub -all {\n\+} $extracted " "]
    set result {}
    set inside 0
    foreach line [split $joined \n] {
        set first [string tolower [lindex $line 0]]
        if {$first eq ".subckt" && [lindex $line 1] eq $cell} {
            lappend result ".subckt $cell $order"
            set inside 1
            continue
        }
        if {$first eq ".ends"} {
            set inside 0
        }
        # ngspice reads '#' in Magic's internal net names badly
        if {$inside && ![string match {\**} $line]} {
            set line [string map {# h} [restate $line]]
        }
        lappend result $line
    }
    return [join $result \n]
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
    puts "* $cell: Magic's extraction with merged finger groups restated by layout/fingers.tcl"
    puts $text
}
