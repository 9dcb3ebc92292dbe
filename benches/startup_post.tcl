source lib/startup.tcl

proc fail {message} {
    puts stderr "startup_post: $message"
    exit 1
}

if {[catch {
    set settings [measure::post_settings]
    set rows [measure::read_table [file join [dict get $settings dir] startup.txt] [expr {2 * [llength $startup::vectors]}]]
    set result [startup::judge $rows [dict get $settings temp] [dict get $settings res]]
} message]} {
    fail $message
}

dict for {name time} [dict get $result entries] {
    puts [format "# %s in band from %.3f us" $name [expr {1e6 * $time}]]
}
puts [format "# supply current %.1f uA, designed %.1f uA; vcm %.4f V" \
        [expr {1e6 * [dict get $result idd]}] [expr {1e6 * [dict get $result design]}] [dict get $result vcm]]
foreach fault [dict get $result faults] {
    puts "# not started: $fault"
}
if {[llength [dict get $result faults]] == 0} {
    puts "# slowest: [dict get $result slowest]"
}

puts [format "settle_us = %.3f" [dict get $result settle_us]]
puts [format "idd_ua = %.1f" [expr {1e6 * [dict get $result idd]}]]
puts [format "vcm_v = %.4f" [dict get $result vcm]]
puts [format "# largest output common-mode error %+.1f mV at %s" \
        [expr {1e3 * [dict get $result cm_error]}] [dict get $result cm_worst]]
puts [format "cm_error_mv = %.2f" [expr {1e3 * abs([dict get $result cm_error])}]]
