# Measurement arithmetic for the filter benches

namespace eval measure {
    variable pi [expr {acos(-1.0)}]
    variable largest 1.7976931348623157e308
}

# A post script's settings from signoff's environment: its run folder,
# the temperature and the resistor corner (empty when typical)
proc measure::post_settings {} {
    foreach name {DIR TEMP} {
        if {![info exists ::env(SIGNOFF_$name)]} {
            error "SIGNOFF_$name is not set; run this through signoff"
        }
    }
    set res [expr {[info exists ::env(SIGNOFF_RES)] ? $::env(SIGNOFF_RES) : ""}]
    return [dict create dir $::env(SIGNOFF_DIR) temp $::env(SIGNOFF_TEMP) res $res]
}

# Input checks

proc measure::number {value what} {
    variable largest
    if {$value eq ""} {
        error "$what is missing"
    }
    if {![string is double -strict $value]} {
        error "$what is not a number: \"$value\""
    }
    if {[catch {expr {double($value)}} x] || $x > $largest || $x < -$largest} {
        error "$what is not finite: \"$value\""
    }
    return $x
}

# Each element checked by a checker such as number or complex
proc measure::elements {values what checker} {
    if {[catch {llength $values} count]} {
        error "$what is not a valid list"
    }
    if {$count == 0} {
        error "$what is empty"
    }
    set result {}
    set index 0
    foreach value $values {
        lappend result [$checker $value "$what\[$index\]"]
        incr index
    }
    return $result
}

proc measure::numbers {values what} {
    return [elements $values $what number]
}

proc measure::complex {value what} {
    if {[catch {llength $value} count] || $count != 2} {
        error "$what is not a complex pair {re im}: \"$value\""
    }
    lassign $value re im
    return [list [number $re "$what real part"] [number $im "$what imaginary part"]]
}

proc measure::complexes {values what} {
    return [elements $values $what complex]
}

proc measure::same_length {what reference args} {
    set count [llength $reference]
    foreach {name list} $args {
        if {[llength $list] != $count} {
            error "$what: $name has [llength $list] points, expected $count"
        }
    }
}

proc measure::ascending {values what} {
    set previous [lindex $values 0]
    foreach value [lrange $values 1 end] {
        if {$value <= $previous} {
            error "$what is not strictly ascending ($value after $previous)"
        }
        set previous $value
    }
}

# Complex arithmetic

proc measure::cadd {a b} {
    lassign [complex $a "measure::cadd: a"] ar ai
    lassign [complex $b "measure::cadd: b"] br bi
    return [list [expr {$ar + $br}] [expr {$ai + $bi}]]
}

proc measure::csub {a b} {
    lassign [complex $a "measure::csub: a"] ar ai
    lassign [complex $b "measure::csub: b"] br bi
    return [list [expr {$ar - $br}] [expr {$ai - $bi}]]
}

proc measure::cmul {a b} {
    lassign [complex $a "measure::cmul: a"] ar ai
    lassign [complex $b "measure::cmul: b"] br bi
    return [list [expr {$ar * $br - $ai * $bi}] [expr {$ar * $bi + $ai * $br}]]
}

proc measure::cdiv {a b} {
    lassign [complex $a "measure::cdiv: a"] ar ai
    lassign [complex $b "measure::cdiv: b"] br bi

    # Scale the divisor first so tiny values do not underflow to zero
    set scale [expr {max(abs($br), abs($bi))}]
    if {$scale == 0.0} {
        error "measure::cdiv: division by zero"
    }
    set br [expr {$br / $scale}]
    set bi [expr {$bi / $scale}]
    set denominator [expr {$br * $br + $bi * $bi}]
    set re [expr {($ar * $br + $ai * $bi) / $denominator / $scale}]
    set im [expr {($ai * $br - $ar * $bi) / $denominator / $scale}]
    return [list $re $im]
}

proc measure::cmag {z} {
    lassign [complex $z "measure::cmag: z"] re im
    return [expr {hypot($re, $im)}]
}

proc measure::cphase_deg {z} {
    variable pi
    lassign [complex $z "measure::cphase_deg: z"] re im
    if {$re == 0.0 && $im == 0.0} {
        error "measure::cphase_deg: phase of zero is undefined"
    }
    return [expr {atan2($im, $re) * 180.0 / $pi}]
}

# Scalar figures

proc measure::db {x} {
    set x [number $x "measure::db: x"]
    if {$x <= 0.0} {
        error "measure::db: x must be positive, got $x"
    }
    return [expr {20.0 * log10($x)}]
}

proc measure::error_pct {value nominal} {
    set value [number $value "measure::error_pct: value"]
    set nominal [number $nominal "measure::error_pct: nominal"]
    if {$nominal == 0.0} {
        error "measure::error_pct: nominal is zero"
    }
    return [expr {100.0 * abs($value - $nominal) / abs($nominal)}]
}

proc measure::reach_pct {f_code0 f_code31 ftarget} {
    set high [number $f_code0 "measure::reach_pct: f_code0"]
    set low [number $f_code31 "measure::reach_pct: f_code31"]
    set target [number $ftarget "measure::reach_pct: ftarget"]
    if {$low >= $high} {
        error "measure::reach_pct: f_code31 ($low) is not below f_code0 ($high),\
                the trim sweep runs the wrong way round"
    }
    if {$target <= 0.0} {
        error "measure::reach_pct: ftarget must be positive, got $target"
    }
    return [expr {min($high - $target, $target - $low) / $target * 100.0}]
}

proc measure::abs_error_db {a b} {
    set a [number $a "measure::abs_error_db: a"]
    set b [number $b "measure::abs_error_db: b"]
    return [expr {abs($a - $b)}]
}

# Image rejection

proc measure::irr_db {pos neg} {
    set wanted [cmag $pos]
    set image [cmag $neg]
    if {$wanted == 0.0} {
        error "measure::irr_db: positive-sequence response is zero"
    }
    if {$image == 0.0} {
        error "measure::irr_db: negative-sequence response is zero, IRR is unbounded"
    }
    return [expr {20.0 * log10($wanted) - 20.0 * log10($image)}]
}

proc measure::irr_min_db {freqs posI negI posQ negQ fmin fmax} {
    set what "measure::irr_min_db"
    set freqs [numbers $freqs "$what: freqs"]
    set posI [complexes $posI "$what: posI"]
    set negI [complexes $negI "$what: negI"]
    set posQ [complexes $posQ "$what: posQ"]
    set negQ [complexes $negQ "$what: negQ"]
    same_length $what $freqs posI $posI negI $negI posQ $posQ negQ $negQ
    set fmin [number $fmin "$what: fmin"]
    set fmax [number $fmax "$what: fmax"]
    if {$fmin > $fmax} {
        error "$what: fmin ($fmin) is above fmax ($fmax)"
    }

    set least ""
    foreach f $freqs pos_i $posI neg_i $negI pos_q $posQ neg_q $negQ {
        if {$f < $fmin || $f > $fmax} {
            continue
        }
        foreach irr [list [irr_db $pos_i $neg_i] [irr_db $pos_q $neg_q]] {
            if {$least eq "" || $irr < $least} {
                set least $irr
            }
        }
    }
    if {$least eq ""} {
        error "$what: no frequency point lies in \[$fmin, $fmax\]"
    }
    return $least
}

# Rows of f, re(hi), im(hi), re(hq), im(hq) with either sequence, as a
# response: freqs and the posI, posQ, negI and negQ phasors
proc measure::sequence_response {pos_rows neg_rows} {
    set what "measure::sequence_response"
    if {[llength $pos_rows] != [llength $neg_rows]} {
        error "$what: [llength $pos_rows] points with the positive sequence,\
                [llength $neg_rows] with the negative"
    }
    set response [dict create freqs {} posI {} posQ {} negI {} negQ {}]
    set index 0
    foreach pos $pos_rows neg $neg_rows {
        foreach row [list $pos $neg] {
            if {[llength $row] != 5} {
                error "$what: row $index has [llength $row] values, expected 5"
            }
        }
        lassign [numbers $pos "$what: positive row $index"] frequency pire piim pqre pqim
        lassign [numbers $neg "$what: negative row $index"] frequency_neg nire niim nqre nqim
        if {$frequency != $frequency_neg} {
            error "$what: row $index is at $frequency Hz with the positive sequence,\
                    $frequency_neg Hz with the negative"
        }
        dict lappend response freqs $frequency
        dict lappend response posI [list $pire $piim]
        dict lappend response posQ [list $pqre $pqim]
        dict lappend response negI [list $nire $niim]
        dict lappend response negQ [list $nqre $nqim]
        incr index
    }
    return $response
}

# Passband edges

# Edges are interpolated linearly in magnitude between the bracketing points.
proc measure::edges_3db {freqs mags} {
    set what "measure::edges_3db"
    set freqs [numbers $freqs "$what: freqs"]
    set mags [numbers $mags "$what: mags"]
    same_length $what $freqs mags $mags
    ascending $freqs "$what: freqs"
    foreach m $mags {
        if {$m < 0.0} {
            error "$what: magnitude $m is negative"
        }
    }

    set peak_index 0
    set peak [lindex $mags 0]
    set index 0
    foreach m $mags {
        if {$m > $peak} {
            set peak $m
            set peak_index $index
        }
        incr index
    }
    if {$peak == 0.0} {
        error "$what: response is zero everywhere"
    }
    set threshold [expr {$peak / sqrt(2.0)}]

    set flo ""
    for {set i [expr {$peak_index - 1}]} {$i >= 0} {incr i -1} {
        if {[lindex $mags $i] <= $threshold} {
            set flo [crossing $freqs $mags [expr {$i + 1}] $i $threshold]
            break
        }
    }
    if {$flo eq ""} {
        error "$what: lower -3 dB edge is not inside the sweep"
    }

    set fhi ""
    for {set i [expr {$peak_index + 1}]} {$i < [llength $mags]} {incr i} {
        if {[lindex $mags $i] <= $threshold} {
            set fhi [crossing $freqs $mags [expr {$i - 1}] $i $threshold]
            break
        }
    }
    if {$fhi eq ""} {
        error "$what: upper -3 dB edge is not inside the sweep"
    }

    return [list $flo $fhi]
}

proc measure::crossing {freqs mags above below threshold} {
    set fa [lindex $freqs $above]
    set fb [lindex $freqs $below]
    set ma [lindex $mags $above]
    set mb [lindex $mags $below]
    return [expr {$fa + ($threshold - $ma) * ($fb - $fa) / ($mb - $ma)}]
}

proc measure::fc_mid {freqs mags} {
    lassign [edges_3db $freqs $mags] flo fhi
    return [expr {($flo + $fhi) / 2.0}]
}

# Two-tone intermodulation

proc measure::im3_dbc {a1 a2 a_lo a_hi} {
    set what "measure::im3_dbc"
    set a1 [number $a1 "$what: a1"]
    set a2 [number $a2 "$what: a2"]
    set a_lo [number $a_lo "$what: a_lo"]
    set a_hi [number $a_hi "$what: a_hi"]
    foreach name {a1 a2} {
        if {[set $name] <= 0.0} {
            error "$what: tone amplitude $name must be positive, got [set $name]"
        }
    }

    # A product of exactly zero means the extraction failed, not a perfect part
    foreach name {a_lo a_hi} {
        if {[set $name] <= 0.0} {
            error "$what: product amplitude $name must be positive, got [set $name]"
        }
    }

    set lower [expr {20.0 * log10($a_lo / $a1)}]
    set upper [expr {20.0 * log10($a_hi / $a2)}]
    return [expr {max($lower, $upper)}]
}

# Samples of a waveform between t0 and t1, with interpolated end points

proc measure::window {what times values t0 t1} {
    set times [numbers $times "$what: times"]
    set values [numbers $values "$what: values"]
    same_length $what $times values $values
    if {[llength $times] < 2} {
        error "$what: need at least two samples"
    }
    ascending $times "$what: times"
    set t0 [number $t0 "$what: t0"]
    set t1 [number $t1 "$what: t1"]
    if {$t1 <= $t0} {
        error "$what: window end $t1 is not after its start $t0"
    }
    if {$t0 < [lindex $times 0] || $t1 > [lindex $times end]} {
        error "$what: window \[$t0, $t1\] is outside the data\
                \[[lindex $times 0], [lindex $times end]\]"
    }
    set window_times [list $t0]
    set window_values [list [interpolate $times $values $t0]]
    foreach t $times v $values {
        if {$t > $t0 && $t < $t1} {
            lappend window_times $t
            lappend window_values $v
        }
    }
    lappend window_times $t1
    lappend window_values [interpolate $times $values $t1]
    return [list $window_times $window_values]
}

# Time average of a transient waveform

proc measure::mean {times values t0 t1} {
    lassign [window "measure::mean" $times $values $t0 $t1] window_times window_values
    set t0 [lindex $window_times 0]
    set t1 [lindex $window_times end]

    set area 0.0
    set previous_t ""
    foreach t $window_times v $window_values {
        if {$previous_t ne ""} {
            set area [expr {$area + 0.5 * ($t - $previous_t) * ($previous_v + $v)}]
        }
        set previous_t $t
        set previous_v $v
    }
    return [expr {$area / ($t1 - $t0)}]
}

# Fourier component of a transient waveform

proc measure::fourier_amp {times values f t0 t1} {
    variable pi
    set what "measure::fourier_amp"
    set f [number $f "$what: f"]
    if {$f <= 0.0} {
        error "$what: frequency must be positive, got $f"
    }
    lassign [window $what $times $values $t0 $t1] window_times window_values
    set t0 [lindex $window_times 0]
    set t1 [lindex $window_times end]
    set periods [expr {($t1 - $t0) * $f}]
    set whole [expr {round($periods)}]
    if {$whole < 1 || abs($periods - $whole) > 1e-6 * $periods} {
        error "$what: window holds $periods periods of $f Hz, not a whole number"
    }

    set omega [expr {2.0 * $pi * $f}]
    set cosine 0.0
    set sine 0.0
    set previous_t ""
    foreach t $window_times v $window_values {
        set c [expr {$v * cos($omega * ($t - $t0))}]
        set s [expr {$v * sin($omega * ($t - $t0))}]
        if {$previous_t ne ""} {
            set step [expr {$t - $previous_t}]
            set cosine [expr {$cosine + 0.5 * $step * ($previous_c + $c)}]
            set sine [expr {$sine + 0.5 * $step * ($previous_s + $s)}]
        }
        set previous_t $t
        set previous_c $c
        set previous_s $s
    }
    return [expr {2.0 / ($t1 - $t0) * hypot($cosine, $sine)}]
}

proc measure::interpolate {xs ys x} {
    set count [llength $xs]
    for {set i 1} {$i < $count} {incr i} {
        set xb [lindex $xs $i]
        if {$xb >= $x} {
            set xa [lindex $xs [expr {$i - 1}]]
            set ya [lindex $ys [expr {$i - 1}]]
            set yb [lindex $ys $i]
            return [expr {$ya + ($yb - $ya) * ($x - $xa) / ($xb - $xa)}]
        }
    }
    error "measure::interpolate: $x is outside \[[lindex $xs 0], [lindex $xs end]\]"
}

# Input-referred noise

proc measure::noise_vrms {freqs onoise gains fmin fmax} {
    set what "measure::noise_vrms"
    set freqs [numbers $freqs "$what: freqs"]
    set onoise [numbers $onoise "$what: onoise"]
    set gains [numbers $gains "$what: gains"]
    same_length $what $freqs onoise $onoise gains $gains
    ascending $freqs "$what: freqs"
    set fmin [number $fmin "$what: fmin"]
    set fmax [number $fmax "$what: fmax"]
    if {$fmin >= $fmax} {
        error "$what: fmin ($fmin) is not below fmax ($fmax)"
    }
    if {$fmin < [lindex $freqs 0] || $fmax > [lindex $freqs end]} {
        error "$what: window \[$fmin, $fmax\] is outside the data\
                \[[lindex $freqs 0], [lindex $freqs end]\]"
    }

    set densities {}
    foreach f $freqs density $onoise gain $gains {
        if {$density < 0.0} {
            error "$what: output noise density $density at $f Hz is negative"
        }
        if {$gain <= 0.0} {
            error "$what: gain $gain at $f Hz is not positive, cannot refer noise to the input"
        }
        lappend densities [expr {($density / $gain) ** 2}]
    }

    set total 0.0
    set count [llength $freqs]
    for {set i 0} {$i < $count - 1} {incr i} {
        set fa [lindex $freqs $i]
        set fb [lindex $freqs [expr {$i + 1}]]
        if {$fb <= $fmin || $fa >= $fmax} {
            continue
        }
        set sa [lindex $densities $i]
        set sb [lindex $densities [expr {$i + 1}]]
        set lo [expr {max($fa, $fmin)}]
        set hi [expr {min($fb, $fmax)}]
        set slo [expr {$sa + ($sb - $sa) * ($lo - $fa) / ($fb - $fa)}]
        set shi [expr {$sa + ($sb - $sa) * ($hi - $fa) / ($fb - $fa)}]
        set total [expr {$total + 0.5 * ($hi - $lo) * ($slo + $shi)}]
    }
    return [expr {sqrt($total)}]
}

# Half of equal independent noise on both inputs lands in the image band and
# is rejected, so the per-input figure reads sqrt(2) above the wanted one.
proc measure::noise_both {freqs onoise gains fmin fmax} {
    set wanted [noise_vrms $freqs $onoise $gains $fmin $fmax]
    return [dict create wanted $wanted per_input [expr {sqrt(2.0) * $wanted}]]
}

# Two-injection loop gain

# Probe in the loop wire, with node x on one side of the break and node y on
# the other (either side may be x):
#
#   Vprobe x y dc 0 ac {vac}
#   Iprobe 0 x dc 0 ac {iac}
#
# The voltage source has its + terminal on x and the current source pushes its
# current into x. Run 1 has vac=1, iac=0 and run 2 vac=0, iac=1; vx is v(x)
# and ix is i(Vprobe), the SPICE branch current flowing into the + terminal.
# With this orientation the formula returns the return ratio, positive at low
# frequency for a negative-feedback loop.
proc measure::tian_loop_gain {vx1 ix1 vx2 ix2} {
    set cross [csub [cmul $ix1 $vx2] [cmul $vx1 $ix2]]
    set sum [cadd [cadd [cmul {2.0 0.0} $cross] $vx1] $ix2]
    set inner [csub {1.0 0.0} [cdiv {1.0 0.0} $sum]]
    return [cdiv {-1.0 0.0} $inner]
}

proc measure::phase_margin {freqs vx1 ix1 vx2 ix2} {
    set what "measure::phase_margin"
    set freqs [numbers $freqs "$what: freqs"]
    set vx1 [complexes $vx1 "$what: vx1"]
    set ix1 [complexes $ix1 "$what: ix1"]
    set vx2 [complexes $vx2 "$what: vx2"]
    set ix2 [complexes $ix2 "$what: ix2"]
    same_length $what $freqs vx1 $vx1 ix1 $ix1 vx2 $vx2 ix2 $ix2
    ascending $freqs "$what: freqs"
    if {[lindex $freqs 0] <= 0.0} {
        error "$what: frequencies must be positive for log interpolation"
    }

    # Loop gain with its phase unwrapped from the lowest frequency
    set magnitudes {}
    set phases {}
    foreach f $freqs v1 $vx1 i1 $ix1 v2 $vx2 i2 $ix2 {
        if {[catch {tian_loop_gain $v1 $i1 $v2 $i2} loop_gain]} {
            error "$what: loop gain cannot be computed at $f Hz: $loop_gain"
        }
        set magnitude [cmag $loop_gain]
        if {$magnitude == 0.0} {
            error "$what: loop gain is zero at $f Hz"
        }
        set phase [cphase_deg $loop_gain]
        if {[llength $phases] > 0} {
            set previous [lindex $phases end]
            set phase [expr {$phase - 360.0 * round(($phase - $previous) / 360.0)}]
        }
        lappend magnitudes $magnitude
        lappend phases $phase
    }

    if {[lindex $magnitudes 0] < 1.0} {
        error "$what: loop gain starts below unity ([lindex $magnitudes 0] at\
                [lindex $freqs 0] Hz)"
    }

    # Unity crossing, interpolated in log frequency
    set count [llength $freqs]
    for {set i 0} {$i < $count - 1} {incr i} {
        set ma [lindex $magnitudes $i]
        set mb [lindex $magnitudes [expr {$i + 1}]]
        if {$ma >= 1.0 && $mb < 1.0} {
            set xa [expr {log10([lindex $freqs $i])}]
            set xb [expr {log10([lindex $freqs [expr {$i + 1}]])}]
            set ya [expr {log10($ma)}]
            set yb [expr {log10($mb)}]
            set fraction [expr {$ya / ($ya - $yb)}]
            set x [expr {$xa + $fraction * ($xb - $xa)}]
            set pa [lindex $phases $i]
            set pb [lindex $phases [expr {$i + 1}]]
            set phase [expr {$pa + $fraction * ($pb - $pa)}]
            return [dict create pm_deg [expr {180.0 + $phase}] f_unity [expr {10.0 ** $x}]]
        }
    }
    error "$what: loop gain never falls through unity in the sweep"
}

# Phase margin from the two wrdata tables of a two-injection probe, each row
# {f re(vx) im(vx) f re(ix) im(ix)}: the voltage run, then the current run
proc measure::probe_margin {voltage_file current_file} {
    set what "measure::probe_margin"
    set voltage [read_table $voltage_file 6]
    set current [read_table $current_file 6]
    if {[llength $voltage] != [llength $current]} {
        error "$what: the two runs have [llength $voltage] and [llength $current] rows"
    }
    foreach name {freqs vx1 ix1 vx2 ix2} { set $name {} }
    foreach row_v $voltage row_i $current {
        lassign $row_v f - - f_again
        lassign $row_i g - - g_again
        if {$f != $f_again || $f != $g || $g != $g_again} {
            error "$what: the two runs have different frequency points at $f Hz"
        }
        lappend freqs [lindex $row_v 0]
        lappend vx1 [lrange $row_v 1 2]
        lappend ix1 [lrange $row_v 4 5]
        lappend vx2 [lrange $row_i 1 2]
        lappend ix2 [lrange $row_i 4 5]
    }
    return [phase_margin $freqs $vx1 $ix1 $vx2 $ix2]
}

# Tables written by ngspice wrdata

# We write tables with wr_vecnames and wr_singlescale unset, so every line is
# numbers only and each vector is preceded by its own copy of the scale: for
# "wrdata file f a b" with complex a and b a row reads
#   f re(a) im(a) f re(b) im(b)
# A header line from wr_vecnames is rejected as a non-numeric field. Blank
# lines carry no data and are skipped, and so are lines that start with '#'
# when comments is true (the project's own tables).
proc measure::read_table {file ncols {comments 0}} {
    set what "measure::read_table"
    if {![string is integer -strict $ncols] || $ncols < 1} {
        error "$what: ncols must be a positive integer, got \"$ncols\""
    }
    if {[catch {open $file r} channel]} {
        error "$what: cannot read \"$file\": $channel"
    }
    set text [read $channel]
    close $channel

    set rows {}
    set line_number 0
    foreach line [split $text \n] {
        incr line_number
        set trimmed [string trim $line]
        if {$trimmed eq "" || ($comments && [string index $trimmed 0] eq "#")} {
            continue
        }
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != $ncols} {
            error "$what: $file line $line_number has [llength $fields] fields,\
                    expected $ncols"
        }
        set row {}
        set column 1
        foreach field $fields {
            lappend row [number $field "$what: $file line $line_number field $column"]
            incr column
        }
        lappend rows $row
    }
    if {[llength $rows] == 0} {
        error "$what: \"$file\" holds no data rows"
    }
    return $rows
}
