# Start-up judgement on made-up tables

source [file join [file dirname [file normalize [info script]]] cases common.tcl]
source [file join $root lib startup.tcl]

# A table in the deck's layout. Every quantity sits at its start value until
# its step time, then at its final value, sampled every 0.5 us to 100 us.
# finals and steps are dicts by vector name; start values default to 0.
proc table {finals steps {starts {}}} {
    set rows {}
    for {set i 0} {$i <= 200} {incr i} {
        set t [expr {$i * 0.5e-6}]
        set row {}
        foreach name $startup::vectors {
            set start [expr {[dict exists $starts $name] ? [dict get $starts $name] : 0.0}]
            set value [expr {$t >= [dict get $steps $name] ? [dict get $finals $name] : $start}]
            lappend row $t $value
        }
        lappend rows $row
    }
    return $rows
}

proc every {value} {
    set result {}
    foreach name $startup::vectors { dict set result $name $value }
    return $result
}

# a healthy filter at tt: 1.06 mA, vcm 1.06 V, outputs at vcm
proc healthy {} {
    set finals [every 1.06]
    dict set finals idd 1.06e-3
    foreach name {dm_i1 dm_q1 dm_i2 dm_q2 dm_i3 dm_q3} { dict set finals $name 0.0 }
    return $finals
}

proc write_table {folder rows} {
    set channel [open [file join $folder startup.txt] w]
    foreach row $rows { puts $channel $row }
    close $channel
}

proc run_post {folder temp res} {
    set ::env(SIGNOFF_DIR) $folder
    set ::env(SIGNOFF_TEMP) $temp
    set ::env(SIGNOFF_RES) $res
    set failed [catch {exec [info nameofexecutable] [file join $::root benches startup_post.tcl] 2>@1} output]
    unset ::env(SIGNOFF_DIR) ::env(SIGNOFF_TEMP) ::env(SIGNOFF_RES)
    list $failed $output
}

proc figure {output name} {
    if {![regexp -line "^$name = (\\S+)$" $output -> value]} {
        return "no $name"
    }
    return $value
}

test design-typical {designed current at tt is the design point} -body {
    startup::design_current 27 typ
} -match near -result {1.06e-3 1e-9}

test design-ss-cold {slow cold with high resistors, from kT/R by hand} -body {
    startup::design_current -20 high
} -match near -result {8.0472e-04 2e-8}

test design-ff-cold {low resistors at -20 C give more current than at tt} -body {
    startup::design_current -20 low
} -match near -result {1.0748e-03 2e-7}

test design-unknown-corner {an unknown resistor corner fails} -body {
    startup::design_current 27 medium
} -returnCodes error -match glob -result {*unknown resistor corner*}

test healthy-settles {a healthy start settles just after its last step} -body {
    set steps [every 12.75e-6]
    dict set steps cm_q2 19.75e-6
    dict get [startup::judge [table [healthy] $steps] 27 typ] settle_us
} -match near -result {9.9953 0.001}

test healthy-no-faults {a healthy start has no faults} -body {
    dict get [startup::judge [table [healthy] [every 12.75e-6]] 27 typ] faults
} -result {}

test dead-bias {a bias that never starts reads the whole run} -body {
    set finals [every 0.2]
    dict set finals idd 4e-9
    dict set finals vcm 0.025
    foreach name {dm_i1 dm_q1 dm_i2 dm_q2 dm_i3 dm_q3} { dict set finals $name 0.0 }
    set result [startup::judge [table $finals [every 0.0]] -20 high]
    list [dict get $result settle_us] [string match "*supply current*" [dict get $result faults]]
} -result {90.0 1}

test latched-common-mode {I outputs latched low and Q high read the whole run} -body {
    set finals [healthy]
    foreach name {cm_i1 cm_i2 cm_i3} { dict set finals $name 0.35 }
    foreach name {cm_q1 cm_q2 cm_q3} { dict set finals $name 1.65 }
    set result [startup::judge [table $finals [every 12.75e-6]] 27 typ]
    list [dict get $result settle_us] [llength [lsearch -all [dict get $result faults] cm_*]]
} -result {90.0 6}

test current-low {half the designed current reads the whole run} -body {
    set finals [healthy]
    dict set finals idd 0.52e-3
    dict get [startup::judge [table $finals [every 12.75e-6]] 27 typ] settle_us
} -result 90.0

test current-high {current 30 % high reads the whole run} -body {
    set finals [healthy]
    dict set finals idd 1.352e-3
    dict get [startup::judge [table $finals [every 12.75e-6]] 27 typ] settle_us
} -result 90.0

test common-mode-offset {one output 60 mV below vcm reads the whole run} -body {
    set finals [healthy]
    dict set finals cm_i3 1.0
    dict get [startup::judge [table $finals [every 12.75e-6]] 27 typ] faults
} -match glob -result {*cm_i3*-60.0 mV*}

test vcm-out-of-range {vcm at 1.3 V with outputs on it reads the whole run} -body {
    set finals [every 1.3]
    dict set finals idd 1.06e-3
    foreach name {dm_i1 dm_q1 dm_i2 dm_q2 dm_i3 dm_q3} { dict set finals $name 0.0 }
    dict get [startup::judge [table $finals [every 12.75e-6]] 27 typ] settle_us
} -result 90.0

test differential-latched {a differential output held at 0.3 V reads the whole run} -body {
    set finals [healthy]
    dict set finals dm_i2 0.3
    dict get [startup::judge [table $finals [every 12.75e-6]] 27 typ] settle_us
} -result 90.0

test short-run {a transient that stops early fails} -body {
    startup::judge [lrange [table [healthy] [every 12.75e-6]] 0 100] 27 typ
} -returnCodes error -match glob -result {*stops at*}

test short-row {a row with a missing column fails} -body {
    set rows [table [healthy] [every 12.75e-6]]
    lset rows 5 [lrange [lindex $rows 5] 0 end-1]
    startup::judge $rows 27 typ
} -returnCodes error -match glob -result {*fields*}

test cm-error-high {the largest common-mode error keeps its sign and vector} -body {
    set finals [healthy]
    dict set finals cm_q1 1.085
    dict set finals cm_i3 1.04
    set result [startup::judge [table $finals [every 12.75e-6]] 27 typ]
    list [dict get $result cm_worst] [format %.4f [dict get $result cm_error]]
} -result {cm_q1 0.0250}

test cm-error-low {a larger error below vcm wins over a smaller one above} -body {
    set finals [healthy]
    dict set finals cm_q1 1.085
    dict set finals cm_i3 1.03
    set result [startup::judge [table $finals [every 12.75e-6]] 27 typ]
    list [dict get $result cm_worst] [format %.4f [dict get $result cm_error]]
} -result {cm_i3 -0.0300}

test cm-error-order {the same two errors in the other order give the same worst} -body {
    set finals [healthy]
    dict set finals cm_i1 1.03
    dict set finals cm_q3 1.085
    set result [startup::judge [table $finals [every 12.75e-6]] 27 typ]
    list [dict get $result cm_worst] [format %.4f [dict get $result cm_error]]
} -result {cm_i1 -0.0300}

test post-cm-error {the post script prints the error's magnitude in mV} -body {
    set folder [scratch_directory startup_cm_error]
    set finals [healthy]
    dict set finals cm_i2 1.022
    write_table $folder [table $finals [every 12.75e-6]]
    lassign [run_post $folder 27 typ] failed output
    list $failed [figure $output cm_error_mv]
} -result {0 38.00}

test post-dead {the post script prints the stop time for a dead bias} -body {
    set folder [scratch_directory startup_dead]
    set finals [every 0.2]
    dict set finals idd 4e-9
    dict set finals vcm 0.025
    write_table $folder [table $finals [every 0.0]]
    lassign [run_post $folder -20 high] failed output
    list $failed [figure $output settle_us]
} -result {0 90.000}

test post-latched {the post script prints the stop time for a latched common mode} -body {
    set folder [scratch_directory startup_latched]
    set finals [healthy]
    foreach name {cm_i1 cm_i2 cm_i3} { dict set finals $name 0.35 }
    foreach name {cm_q1 cm_q2 cm_q3} { dict set finals $name 1.65 }
    write_table $folder [table $finals [every 12.75e-6]]
    lassign [run_post $folder 27 typ] failed output
    list $failed [figure $output settle_us]
} -result {0 90.000}

test post-healthy {the post script prints the settling time of a healthy start} -body {
    set folder [scratch_directory startup_healthy]
    write_table $folder [table [healthy] [every 12.75e-6]]
    lassign [run_post $folder 27 typ] failed output
    list $failed [figure $output settle_us]
} -result {0 2.995}

test post-garbled {the post script fails on a garbled table} -body {
    set folder [scratch_directory startup_garbled]
    set channel [open [file join $folder startup.txt] w]
    puts $channel "0 1.0e-3 0 not-a-number"
    close $channel
    lindex [run_post $folder 27 typ] 0
} -result 1

test post-missing {the post script fails without its table} -body {
    lindex [run_post [scratch_directory startup_missing] 27 typ] 0
} -result 1

cleanupTests
