# The invif symbol against the macro's .subckt line

source [file join [file dirname [file normalize [info script]]] cases common.tcl]

# SPICE lines with their + continuations joined
proc spice_lines {path} {
    set handle [open $path r]
    set text [read $handle]
    close $handle
    set lines {}
    foreach line [split $text \n] {
        if {[regexp {^\+(.*)$} $line -> rest] && [llength $lines] > 0} {
            lset lines end "[lindex $lines end] $rest"
        } else {
            lappend lines $line
        }
    }
    return $lines
}

proc subckt_ports {path cell} {
    foreach line [spice_lines $path] {
        set fields [regexp -all -inline {\S+} $line]
        if {[string tolower [lindex $fields 0]] eq ".subckt"
                && [string tolower [lindex $fields 1]] eq $cell} {
            return [lrange $fields 2 end]
        }
    }
    error "no .subckt $cell in $path"
}

# xschem in batch with a library path of its own devices and the given
# folders, so the test needs no PDK. xschem exits non-zero on an ERC error,
# which is why the test schematic drives every net from a port.
proc netlist {schematic libraries} {
    if {[auto_execok xschem] eq ""} {
        error "xschem is not on PATH"
    }
    if {![file exists $schematic]} {
        error "no schematic $schematic"
    }
    set run [scratch_directory symbol]
    set rc [open [file join $run xschemrc] w]
    puts $rc "set XSCHEM_LIBRARY_PATH {}"
    puts $rc "append XSCHEM_LIBRARY_PATH \${XSCHEM_SHAREDIR}/xschem_library/devices"
    foreach library $libraries {
        puts $rc "append XSCHEM_LIBRARY_PATH :$library"
    }
    close $rc
    if {![info exists ::env(HOME)] || $::env(HOME) eq ""} {
        error "HOME is not set, and xschem keeps its state there"
    }
    file mkdir [file join $::env(HOME) .xschem]

    set failed [catch {exec xschem -n -s -q -x --tcl {set undo_type memory} \
            --rcfile [file join $run xschemrc] -o $run $schematic 2>@1} output]
    set written [file join $run [file rootname [file tail $schematic]].spice]
    if {$failed} {
        file delete -force $run
        error "xschem failed on $schematic: $output"
    }
    if {![file exists $written]} {
        file delete -force $run
        error "xschem wrote no netlist for $schematic"
    }
    set lines [spice_lines $written]
    file delete -force $run
    return $lines
}

proc instance {lines name} {
    foreach line $lines {
        set fields [regexp -all -inline {\S+} $line]
        if {[string tolower [lindex $fields 0]] eq $name} {
            return $fields
        }
    }
    error "no instance $name in the netlist"
}

# Expected line: x1, then n_ and each port name in .subckt order, then invif
proc expected_line {} {
    set ports [subckt_ports [file join $::root netlist invif.spice] invif]
    return [list x1 {*}[lmap port $ports {string cat n_ $port}] invif]
}

set schematic [file join $cases invif_symbol.sch]

test symbol-1.1 {the macro's .subckt line is read} -body {
    llength [subckt_ports [file join $root netlist invif.spice] invif]
} -result 16

test symbol-1.2 {instance line lists the nets in .subckt order} -body {
    set line [instance [netlist $schematic [list [file join $root xschem]]] x1]
    expr {$line eq [expected_line] ? "match" : "got: $line"}
} -result match

# A copy of the symbol with the pin numbers of iinp and iinn swapped must be caught
test symbol-2.1 {swapped pin order is caught} -body {
    set library [scratch_directory symbol_swapped]
    set handle [open [file join $root xschem invif.sym] r]
    set text [read $handle]
    close $handle
    set swapped [string map [list "name=iinp dir=in sim_pinnumber=1\}" "name=iinp dir=in sim_pinnumber=2\}" \
            "name=iinn dir=in sim_pinnumber=2\}" "name=iinn dir=in sim_pinnumber=1\}"] $text]
    if {$swapped eq $text} {
        error "the pins of iinp and iinn were not found in the symbol"
    }
    set handle [open [file join $library invif.sym] w]
    puts -nonewline $handle $swapped
    close $handle
    set line [instance [netlist $schematic [list $library]] x1]
    file delete -force $library
    list [expr {$line eq [expected_line]}] [lrange $line 1 2]
} -result {0 {n_iinn n_iinp}}

test symbol-2.2 {missing schematic fails} -body {
    netlist [file join $cases no_such_symbol_test.sch] [list [file join $root xschem]]
} -returnCodes error -match glob -result {no schematic *no_such_symbol_test.sch}

test symbol-2.3 {schematic without the instance fails} -body {
    set folder [scratch_directory symbol_empty]
    set handle [open [file join $folder empty.sch] w]
    puts $handle "v {xschem version=3.4.7 file_version=1.2}\nG {}\nK {}\nV {}\nS {}\nE {}"
    close $handle
    set status [catch {instance [netlist [file join $folder empty.sch] [list [file join $root xschem]]] x1} message]
    file delete -force $folder
    list $status $message
} -result {1 {no instance x1 in the netlist}}

cleanupTests
