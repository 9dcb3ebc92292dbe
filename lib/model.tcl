# The model's parameter file, its testbench and the loss resistor's segments

package require Tcl 8.6
source [file join [file dirname [file normalize [info script]]] measure.tcl]

namespace eval model {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    variable binary [file join $root build model invif_tb]
}

# The six integrators by the names the parameter file uses (s1.i to s3.q)
proc model::integrators {} {
    set result {}
    foreach section {1 2 3} {
        foreach line {i q} {
            lappend result s$section.$line
        }
    }
    return $result
}

# Every name the testbench reads, in the order the file gives them
proc model::names {} {
    set names {f0_hz}
    foreach integrator [model::integrators] {
        foreach unit {gi gc1 gc2} {
            foreach what {gm phase_deg go} {
                lappend names $integrator.$unit.$what
            }
        }
        foreach what {rl cp cn} {
            lappend names $integrator.$what
        }
    }
    return $names
}

proc model::write_params {file params title} {
    set handle [open $file w]
    puts $handle "# $title"
    foreach name [model::names] {
        if {![dict exists $params $name]} {
            close $handle
            error "model::write_params: no value for $name"
        }
        puts $handle [format "%s %.9e" $name [measure::number [dict get $params $name] $name]]
    }
    close $handle
}

proc model::read_params {file} {
    set handle [open $file r]
    set text [read $handle]
    close $handle
    set params [dict create]
    foreach line [split $text \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        if {[llength $line] != 2} {
            error "model::read_params: '$line' in $file is not a name and a value"
        }
        lassign $line name value
        dict set params $name [measure::number $value "$name in $file"]
    }
    return $params
}

# Runs the testbench; returns a dict of freqs and the pos/neg I/Q phasors
proc model::run {params_file out_file args} {
    variable binary
    if {![file executable $binary]} {
        error "model::run: $binary is not built (make model)"
    }
    file delete $out_file
    if {[catch {exec $binary +params=$params_file +out=$out_file {*}$args 2>@1} result]} {
        error "model::run: the testbench failed: $result"
    }
    return [model::read_response $out_file]
}

proc model::read_response {file} {
    set response [dict create freqs {} posI {} posQ {} negI {} negQ {}]
    foreach row [measure::read_table $file 9 1] {
        lassign $row f pire piim pqre pqim nire niim nqre nqim
        dict lappend response freqs $f
        dict lappend response posI [list $pire $piim]
        dict lappend response posQ [list $pqre $pqim]
        dict lappend response negI [list $nire $niim]
        dict lappend response negQ [list $nqre $nqim]
    }
    return $response
}

proc model::irr_min {response fmin fmax} {
    dict with response {
        return [measure::irr_min_db $freqs $posI $negI $posQ $negQ $fmin $fmax]
    }
}

# The XRL lines of the integrator's netlist, as {name a b rest}
proc model::rl_segments {file} {
    set handle [open $file r]
    set text [read $handle]
    close $handle
    set segments {}
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*(XRL\S*)\s+(\S+)\s+(\S+)\s+(\S+)\s+(sky130_fd_pr__res_high_po.*)$} $line -> name a b body rest]} {
            lappend segments [list $name $a $b $body $rest]
        }
    }
    if {[llength $segments] == 0} {
        error "model::rl_segments: no XRL resistor in $file"
    }
    return $segments
}

# One chain of those segments between p and n; inner nodes get the suffix
proc model::rl_place {segments p n suffix} {
    set lines {}
    foreach segment $segments {
        lassign $segment name a b body rest
        set ends {}
        foreach end [list $a $b] {
            switch -- $end {
                outp { lappend ends $p }
                outn { lappend ends $n }
                vss { lappend ends 0 }
                default { lappend ends $end$suffix }
            }
        }
        if {$body ne "vss"} {
            error "model::rl_place: $name has its body on $body, not vss"
        }
        lappend lines "$name$suffix [join $ends] 0 $rest"
    }
    return $lines
}
