# Shared by the filter benches: the circuit, ngspice runs and the trim search

namespace eval bench {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    variable runs 0

    # the circuit under test: the whole filter, or one section (bench section)
    variable dut invif

    # no load on the outputs, for the output impedance alone
    variable unloaded 0
}

source [file join $bench::root lib measure.tcl]
source [file join $bench::root trim trim.tcl]

proc bench::setting {name} {
    if {![info exists ::env(SIGNOFF_$name)] || $::env(SIGNOFF_$name) eq ""} {
        error "SIGNOFF_$name is not set; run this bench through signoff"
    }
    return $::env(SIGNOFF_$name)
}

proc bench::vdd {} {
    return [measure::number [bench::setting VDD] "SIGNOFF_VDD"]
}

# Every deck of a bench holds this text and differs only in the .param values,
# so one seed gives one mismatch draw in the trim deck and the measurement deck.
proc bench::circuit {params} {
    variable dut
    set defaults {code 12 acm 0 qac -90 ha 0 hb 0 fa 2e6 fb 2e6 qtr 0}
    set values [dict merge $defaults $params]
    set text "* $dut with mixer drive and next-stage load\n"
    append text ".include [bench::setting HEADER]\n"
    append text ".include [bench::setting NETLIST]\n"
    append text [bench::netlists]
    append text ".param"
    dict for {name value} $values {
        append text " $name=$value"
    }
    append text "\n" {
VDD vdd 0 {vdd}

* trim pins at CMOS levels
VT0 trim0 0 {vdd*(floor(code/1)-2*floor(code/2))}
VT1 trim1 0 {vdd*(floor(code/2)-2*floor(code/4))}
VT2 trim2 0 {vdd*(floor(code/4)-2*floor(code/8))}
VT3 trim3 0 {vdd*(floor(code/8)-2*floor(code/16))}
VT4 trim4 0 {vdd*(floor(code/16)-2*floor(code/32))}

* mixer outputs: 1 kohm per side at 1.0 V, I as cos and Q as sin for the positive sequence
* The 1.0 V sits in each sine's offset too, because a transient takes the offset and not the dc value.
VIP1 sip mip dc 0 ac {acm} 0 sin(0 {ha} {fa} 0 0 90)
VIP2 mip 0 dc 1.0 sin(1.0 {hb} {fb} 0 0 90)
VIN1 sin min dc 0 ac {acm} 180 sin(0 {ha} {fa} 0 0 270)
VIN2 min 0 dc 1.0 sin(1.0 {hb} {fb} 0 0 270)
VQP1 sqp mqp dc 0 ac {acm} {qac} sin(0 {ha} {fa} 0 0 {qtr})
VQP2 mqp 0 dc 1.0 sin(1.0 {hb} {fb} 0 0 {qtr})
VQN1 sqn mqn dc 0 ac {acm} {qac+180} sin(0 {ha} {fa} 0 0 {qtr+180})
VQN2 mqn 0 dc 1.0 sin(1.0 {hb} {fb} 0 0 {qtr+180})
RSIP sip iinp 1k
RSIN sin iinn 1k
RSQP sqp qinp 1k
RSQN sqn qinn 1k
}
    append text [bench::under_test]
    return $text
}

# Netlists beside the listed cells: the filter's top level, or for the
# section alone the schematic of its bias, which is not drawn
proc bench::netlists {} {
    variable root
    variable dut
    if {$dut eq "invif"} {
        return ".include [file join $root netlist invif.spice]\n"
    }
    return ".include [file join $root build netlist bias_gen.spice]\n"
}

# The filter with the next stage's input on its outputs, or one drawn section
# loaded with a second one, as the next section's input
proc bench::under_test {} {
    variable dut
    switch -- $dut {
        invif {
            set text "\nXF iinp iinn qinp qinn ioutp ioutn qoutp qoutn trim0 trim1 trim2 trim3 trim4 0 vdd 0 invif\n"
            if {$bench::unloaded} {
                return $text
            }
            set load [bench::load]
            append text "\n* next stage's input and routing\n"
            foreach {name node} {CLIP ioutp CLIN ioutn CLQP qoutp CLQN qoutn} {
                append text "$name $node 0 $load\n"
            }
            return $text
        }
        section {
            set text {
XB vbn vbp vcm 0 vdd 0 bias_gen
X1 iinp iinn qinp qinn ioutp ioutn qoutp qoutn i1cmfb i1cmfb q1cmfb q1cmfb trim0 trim1 trim2 trim3 trim4 vcm vbn vbp vdd 0 complex_section

* the next section, as the load, with the stage after it
X2 ioutp ioutn qoutp qoutn i2p i2n q2p q2n i2cmfb i2cmfb q2cmfb q2cmfb trim0 trim1 trim2 trim3 trim4 vcm vbn vbp vdd 0 complex_section
CL2IP i2p 0 1p
CL2IN i2n 0 1p
CL2QP q2p 0 1p
CL2QN q2n 0 1p

}
            append text "* estimated wire load on the shared lines, as in invif\n"
            return [append text [bench::wire_loads]]
        }
        default {
            error "bench: unknown circuit under test '$dut'"
        }
    }
}

# The three sections as invif places them, with all twelve outputs held at
# vcm through 0 V sources VH<section><line><side> (VHs1ip), for the model's
# admittance runs. The bias, the sections and their loads come in invif's
# order, so that a sample draws the same mismatch as in bench::circuit.
proc bench::held_sections {code} {
    set text "* the extracted sections, outputs held at the common mode\n"
    append text ".include [bench::setting HEADER]\n.include [bench::setting NETLIST]\n"
    append text "VDD vdd 0 [bench::vdd]\n"
    foreach bit {0 1 2 3 4} level [bench::bits $code] {
        append text "VT$bit trim$bit 0 $level\n"
    }
    append text "* mixer outputs at 1.0 V through 1 kohm\n"
    foreach pin {iinp iinn qinp qinn} {
        set phase [expr {[string index $pin end] eq "n" ? 180 : 0}]
        append text "VM$pin m$pin 0 dc 1.0 ac 0 $phase\nRS$pin m$pin $pin 1k\n"
    }
    append text {XB vbn vbp vcm 0 vdd 0 bias_gen
X1 iinp iinn qinp qinn s1ip s1in s1qp s1qn i1cmfb i1cmfb q1cmfb q1cmfb trim0 trim1 trim2 trim3 trim4 vcm vbn vbp vdd 0 complex_section
X2 s1ip s1in s1qp s1qn s2ip s2in s2qp s2qn i2cmfb i2cmfb q2cmfb q2cmfb trim0 trim1 trim2 trim3 trim4 vcm vbn vbp vdd 0 complex_section
X3 s2ip s2in s2qp s2qn s3ip s3in s3qp s3qn i3cmfb i3cmfb q3cmfb q3cmfb trim0 trim1 trim2 trim3 trim4 vcm vbn vbp vdd 0 complex_section
}
    append text [bench::wire_loads]
    append text {CLIP s3ip 0 1p
CLIN s3in 0 1p
CLQP s3qp 0 1p
CLQN s3qn 0 1p

* buffer, so the holding sources draw nothing from the bias
EHOLD hold 0 vcm 0 1
}
    foreach section {1 2 3} {
        foreach line {i q} {
            set pair s$section$line
            append text "VH${pair}p ${pair}p hold dc 0 ac 0\nVH${pair}n ${pair}n hold dc 0 ac 0 180\n"
        }
    }
    return $text
}

# Load on each output: the next stage's 1 pF, or a row's cload
proc bench::load {} {
    if {![info exists ::env(SIGNOFF_CLOAD)] || $::env(SIGNOFF_CLOAD) eq ""} {
        return 1p
    }
    set load $::env(SIGNOFF_CLOAD)
    if {![regexp {^([0-9]*\.?[0-9]+)p$} $load -> picofarads] || $picofarads <= 0 || $picofarads > 100} {
        error "cload '$load' is not a capacitance in pF such as 2p"
    }
    return $load
}

# invif's estimated wire load on the lines that every section shares
proc bench::wire_loads {} {
    return {CWBN vbn 0 1p
CWBP vbp vdd 9p
CWCM vcm 0 9p
CWT0 trim0 0 0.5p
CWT1 trim1 0 0.5p
CWT2 trim2 0 0.5p
CWT3 trim3 0 0.5p
CWT4 trim4 0 0.5p
}
}

proc bench::bits {code} {
    if {![string is integer -strict $code] || $code < 0 || $code > 31} {
        error "trim code '$code' is not in 0 to 31"
    }
    set vdd [bench::vdd]
    set levels {}
    for {set bit 0} {$bit < 5} {incr bit} {
        lappend levels [expr {(($code >> $bit) & 1) ? $vdd : 0.0}]
    }
    return $levels
}

# ngspice in batch, its log kept beside the deck
proc bench::run {name params control} {
    return [bench::run_deck $name [bench::circuit $params] $control]
}

proc bench::run_deck {name circuit control} {
    variable runs
    set dir [bench::setting DIR]
    set deck [file join $dir $name.sp]
    set log [file join $dir $name.log]
    set handle [open $deck w]
    puts $handle $circuit
    puts $handle ".control\nset num_threads=1\n$control\n.endc\n.end"
    close $handle

    set here [pwd]
    cd $dir
    set failed [catch {exec ngspice -b $deck -o $log 2>@1} result]
    cd $here
    if {$failed} {
        error "ngspice failed on $name: $result"
    }
    incr runs
    set handle [open $log r]
    set text [read $handle]
    close $handle
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*(error|fatal)} $line] || [regexp {simulation\(s\) aborted} $line]} {
            error "ngspice reported a failure in $name: [string trim $line]"
        }
    }
    return $text
}

proc bench::table {name ncols} {
    return [measure::read_table [file join [bench::setting DIR] $name] $ncols]
}

# A wrdata table of real vectors with one scale, as a dict of columns
proc bench::columns {name scale vectors} {
    set names [list $scale {*}$vectors]
    foreach column $names { dict set result $column {} }
    foreach row [bench::table $name [llength $names]] {
        foreach column $names value $row {
            dict lappend result $column $value
        }
    }
    return $result
}

# Control lines that set the trim pins to a code
proc bench::code_control {code} {
    set control ""
    set bit 0
    foreach level [bench::bits $code] {
        append control "alter @vt$bit\[dc\] = $level\n"
        incr bit
    }
    return $control
}

# Phase of the differential I output against the I input at 2 MHz, codes 0 to 31;
# more control lines may follow the sweep in the same run
proc bench::trim_phases {{after ""}} {
    set control "set wr_singlescale\n"
    for {set code 0} {$code < 32} {incr code} {
        append control [bench::code_control $code]
        append control "ac lin 1 2e6 2e6\n"
        append control "let h = (v(ioutp)-v(ioutn))/(v(iinp)-v(iinn))\n"
        append control "wrdata trim_$code.txt h\n"
    }
    append control $after
    bench::run trim {acm 0.5 qac -90} $control

    set phases {}
    for {set code 0} {$code < 32} {incr code} {
        set rows [bench::table trim_$code.txt 3]
        if {[llength $rows] != 1} {
            error "trim deck gave [llength $rows] points for code $code"
        }
        lassign [lindex $rows 0] frequency re im
        lappend phases [measure::cphase_deg [list $re $im]]
    }
    return $phases
}

# The code whose I-path phase is nearest zero, and whether the sweep crossed zero
proc bench::trim_choice {} {
    set choice [trim::choose [bench::trim_phases]]
    set code [dict get $choice code]
    set note [expr {[dict get $choice crossed] ? "" : ", no code crosses zero"}]
    puts stderr [format "trim: code %d at %s, %+.2f degrees%s" \
            $code [bench::setting CORNER] [dict get $choice phase] $note]
    return $choice
}

proc bench::trim {} {
    return [dict get [bench::trim_choice] code]
}

# The picked code and its I-path phase, printed beside a bench's figures
proc bench::trim_figures {choice} {
    set lines [list [format "trim_code = %.6g" [dict get $choice code]] \
        [format "trim_phase_deg = %.6g" [dict get $choice phase]]]
    puts [join $lines \n]
}

# Centre frequency of the positive-sequence I response at each code, one
# run with a sweep per code. Only the outputs are kept, and each sweep is
# dropped once written, because many sweeps of every node of three
# extracted sections do not fit in memory.
proc bench::centres {run codes sweep} {
    set control "set wr_singlescale\nsave ioutp ioutn\n"
    foreach code $codes {
        append control [bench::code_control $code]
        append control "ac $sweep\n"
        append control "let hi = v(ioutp)-v(ioutn)\n"
        append control "wrdata ${run}_$code.txt hi\n"
        append control "destroy all\n"
    }
    bench::run $run [list code [lindex $codes 0] acm 0.5 qac -90] $control

    set result {}
    foreach code $codes {
        set freqs {}
        set mags {}
        foreach row [bench::table ${run}_$code.txt 3] {
            lassign $row frequency re im
            lappend freqs $frequency
            lappend mags [measure::cmag [list $re $im]]
        }
        lappend result [measure::fc_mid $freqs $mags]
    }
    return $result
}

# Least IRR of the I and Q outputs from fmin to fmax (1.5 to 2.5 MHz unless
# given) at a code, from AC runs with either sequence
proc bench::irr_min {name code {fmin 1.5e6} {fmax 2.5e6} {points 101}} {
    set control {set wr_singlescale
ac lin POINTS FMIN FMAX
let hi = v(ioutp)-v(ioutn)
let hq = v(qoutp)-v(qoutn)
wrdata NAME_pos.txt hi hq
alter @vqp1[acphase] = 90
alter @vqn1[acphase] = 270
ac lin POINTS FMIN FMAX
let hi = v(ioutp)-v(ioutn)
let hq = v(qoutp)-v(qoutn)
wrdata NAME_neg.txt hi hq}
    set control [string map [list NAME $name POINTS $points FMIN $fmin FMAX $fmax] $control]
    bench::run $name [list code $code acm 0.5 qac -90] $control

    foreach sequence {pos neg} {
        set freqs {}
        set out($sequence,I) {}
        set out($sequence,Q) {}
        foreach row [bench::table ${name}_$sequence.txt 5] {
            lassign $row frequency ire iim qre qim
            lappend freqs $frequency
            lappend out($sequence,I) [list $ire $iim]
            lappend out($sequence,Q) [list $qre $qim]
        }
    }
    return [measure::irr_min_db $freqs $out(pos,I) $out(neg,I) $out(pos,Q) $out(neg,Q) $fmin $fmax]
}

# Input-referred noise of the I output over the wanted channel's gain. The
# source resistors stay noisy. KLU breaks .noise, so the default solver runs.
proc bench::input_noise {name code} {
    set control "set wr_singlescale
ac lin 101 1.5e6 2.5e6
let hi = (v(ioutp)-v(ioutn))/(v(sip)-v(sin))
wrdata ${name}_gain.txt hi
noise v(ioutp,ioutn) VIP1 lin 101 1.5e6 2.5e6
setplot noise1
wrdata ${name}_out.txt onoise_spectrum"
    bench::run $name [list code $code acm 0.5 qac -90] $control

    set freqs {}
    set gains {}
    foreach row [bench::table ${name}_gain.txt 3] {
        lassign $row frequency re im
        lappend freqs $frequency
        lappend gains [measure::cmag [list $re $im]]
    }
    set onoise {}
    foreach row [bench::table ${name}_out.txt 2] frequency $freqs {
        lassign $row noise_frequency density
        if {abs($noise_frequency - $frequency) > 1e-6 * $frequency} {
            error "noise and gain points differ: $noise_frequency against $frequency"
        }
        lappend onoise $density
    }
    return [measure::noise_both $freqs $onoise $gains 1.5e6 2.5e6]
}

# Figures go to stdout as name = value, nothing else does
proc bench::figure {name value} {
    puts [format "%s = %.6g" $name $value]
}

# The AC runs of bench::irr_min, read back as a response: freqs and the
# posI, posQ, negI and negQ phasors at every point
proc bench::irr_response {name code {fmin 1.5e6} {fmax 2.5e6} {points 101}} {
    bench::irr_min $name $code $fmin $fmax $points
    return [measure::sequence_response [bench::table ${name}_pos.txt 5] [bench::table ${name}_neg.txt 5]]
}
