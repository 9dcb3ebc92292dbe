# Reading ngspice wrdata tables

source [file join [file dirname [file normalize [info script]]] cases common.tcl]
source [file join $root lib measure.tcl]

test table-1.1 {rows and columns of a good table} -body {
    set rows [measure::read_table [file join $cases rc_lowpass_ac.txt] 6]
    concat [llength $rows] [lindex $rows 0]
} -match near -result {{7 1000.0 0.999960523 -0.00628293727 1000.0 -3.94768591e-08 -6.28293727e-06} 0.0}

# 1 kohm and 1 nF put the pole at 159.15 kHz
test table-1.2 {columns hold an RC lowpass response} -body {
    set rows [measure::read_table [file join $cases rc_lowpass_ac.txt] 6]
    lmap row $rows {
        lassign $row f re im
        expr {[measure::cmag [list $re $im]] * sqrt(1.0 + ($f * 2.0 * acos(-1.0) * 1.0e-6) ** 2)}
    }
} -match near -result [list [lrepeat 7 1.0] 1e-7]

test table-1.3 {scale repeated before the second vector} -body {
    set rows [measure::read_table [file join $cases rc_lowpass_ac.txt] 6]
    lsort -unique [lmap row $rows {expr {[lindex $row 0] == [lindex $row 3]}}]
} -result 1

test table-1.4 {comment lines are skipped only when asked} -body {
    set file [file join [scratch_directory table] commented.txt]
    set handle [open $file w]
    puts $handle "# code fc_hz\n0 2.8e6\n1 2.7e6"
    close $handle
    list [measure::read_table $file 2 1] [catch {measure::read_table $file 2}]
} -result {{{0.0 2800000.0} {1.0 2700000.0}} 1}

test table-2.1 {missing file} -body {
    measure::read_table [file join $cases no_such_table.txt] 6
} -returnCodes error -match glob -result {*cannot read*no_such_table.txt*}

test table-2.2 {empty file} -body {
    measure::read_table [file join $cases empty_table.txt] 6
} -returnCodes error -match glob -result {*holds no data rows}

test table-2.3 {row short of a field} -body {
    measure::read_table [file join $cases rc_lowpass_short_row.txt] 6
} -returnCodes error -match glob -result {*line 4 has 5 fields, expected 6}

test table-2.4 {garbled field} -body {
    measure::read_table [file join $cases rc_lowpass_bad_field.txt] 6
} -returnCodes error -match glob -result {*line 5 field 2 is not a number*7.16956800e-0l*}

test table-2.5 {vector name header} -body {
    measure::read_table [file join $cases rc_lowpass_header.txt] 6
} -returnCodes error -match glob -result {*line 1 field 1 is not a number*frequency*}

test table-2.6 {column count the caller did not expect} -body {
    measure::read_table [file join $cases rc_lowpass_ac.txt] 5
} -returnCodes error -match glob -result {*line 1 has 6 fields, expected 5}

test table-2.7 {bad column count} -body {
    measure::read_table [file join $cases rc_lowpass_ac.txt] 0
} -returnCodes error -match glob -result {*ncols must be a positive integer*}

cleanupTests
