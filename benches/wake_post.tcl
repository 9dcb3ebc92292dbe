# wake: the deck's run reduced to one record a tone period, then judged
source [file join [file dirname [file normalize [info script]]] .. lib wake.tcl]

proc fail {message} {
    puts stderr "wake_post: $message"
    exit 1
}

if {[catch {
    set settings [measure::post_settings]
    set dir [dict get $settings dir]
    set temp [dict get $settings temp]
    set rows [measure::read_table [file join $dir wake.txt] [expr {1 + [llength $wake::vectors]}]]
    set records [wake::periods $rows]
    set corner [expr {[info exists env(SIGNOFF_CORNER)] ? $env(SIGNOFF_CORNER) : "unnamed"}]
    wake::write_periods [file join $dir wake_periods.txt] $records \
            "wake deck's run at $corner, $temp C, one record a 2 MHz period (lib/wake.tcl)"
    set result [wake::judge $records $temp [dict get $settings res]]
} message]} {
    fail $message
}

puts [format "# supply current in power-down %.4f uA" [dict get $result pwdn_ua]]
foreach name {first second pulse} {
    set wake [dict get $result $name]
    puts [format "# %s wake %.2f us, last out of band: %s" $name [dict get $wake wake_us] \
            [expr {[dict get $wake slowest] eq "" ? "none" : [dict get $wake slowest]}]]
    foreach fault [dict get $wake faults] {
        puts "# $name wake not ready: $fault"
    }
}
dict for {name value} [dict get $result irr_ramp] {
    puts [format "# IRR of %s at 2 MHz, code 12: %.2f dB after the ramp, %.2f dB after the second wake" \
            $name $value [dict get $result irr_second $name]]
}
set wake_us [expr {max([dict get $result first wake_us], [dict get $result second wake_us])}]
puts [format "pwdn_ua = %.4f" [dict get $result pwdn_ua]]
puts [format "wake_us = %.3f" $wake_us]
puts [format "pulse_us = %.3f" [dict get $result pulse wake_us]]
puts [format "irr_shift_db = %.3f" [dict get $result irr_shift_db]]
puts [format "offset_shift_mv = %.3f" [dict get $result offset_shift_mv]]
puts [format "cm_shift_mv = %.3f" [dict get $result cm_shift_mv]]
