source lib/measure.tcl

set folder $env(SIGNOFF_DIR)
set probes {i1 q1 i2 q2 i3 q3}
set codes {0 31}

# A loop not regulating its outputs near vcm is being measured in the wrong
# state (a latched or failed operating point), so we refuse to give a margin.
set cm_limit 0.15

proc fail {message} {
    puts stderr "cmfb_post: $message"
    exit 1
}

# common modes at the operating point
foreach code $codes {
    set file [file join $folder cmfb_op_code$code.txt]
    if {[catch {measure::read_table $file 26} rows]} {
        fail $rows
    }
    set row [lindex $rows 0]
    set vcm [lindex $row 1]
    foreach {name p n} {i1 3 5 q1 7 9 i2 11 13 q2 15 17 i3 19 21 q3 23 25} {
        set cm [expr {([lindex $row $p] + [lindex $row $n]) / 2.0}]
        if {abs($cm - $vcm) > $cm_limit} {
            fail [format "%s common mode %.4f V is %.0f mV from vcm %.4f V at code %s" \
                    $name $cm [expr {1e3 * ($cm - $vcm)}] $vcm $code]
        }
    }
}

# margins
set worst ""
foreach code $codes {
    foreach probe $probes {
        set base [file join $folder cmfb_${probe}_code$code]
        if {[catch {measure::probe_margin ${base}_voltage.txt ${base}_current.txt} result]} {
            fail "$probe at code $code: $result"
        }
        set pm [dict get $result pm_deg]
        set unity [dict get $result f_unity]
        puts [format "# %s code %2d: margin %.1f deg, unity %.3g Hz" $probe $code $pm $unity]
        if {$worst eq "" || $pm < [lindex $worst 0]} {
            set worst [list $pm $unity $probe $code]
        }
    }
}

lassign $worst pm unity probe code
puts [format "# worst: integrator %s at trim code %d" $probe $code]
puts [format "pm_deg = %.2f" $pm]
puts [format "pm_unity_hz = %.4g" $unity]
