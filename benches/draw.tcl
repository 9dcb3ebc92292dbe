# draw: the trim deck and a measurement deck see the same mismatch draw
source [file join [file dirname [info script]] common.tcl]

# DC offset at the I output, code 12, at the end of the trim sweep
set after "set wr_singlescale\n[bench::code_control 12]"
append after "op\nlet offset = v(ioutp)-v(ioutn)\nwrdata draw_trim.txt offset\n"
bench::trim_phases $after

# The measurement deck carries the tone bench's parameter values and code 20,
# with its trim pins altered to 12, so its text differs from the trim deck's
# in the values only.
set tone {code 20 ha 0.0375 fa 2e6 qtr 0 acm 0 qac -90}
bench::run draw $tone "set wr_singlescale\n[bench::code_control 12]op\nlet offset = v(ioutp)-v(ioutn)\nwrdata draw_measure.txt offset"

set in_trim [lindex [bench::table draw_trim.txt 2] 0 1]
set in_measure [lindex [bench::table draw_measure.txt 2] 0 1]

bench::figure offset_uv [expr {$in_measure * 1e6}]
bench::figure offset_abs_uv [expr {abs($in_measure) * 1e6}]
bench::figure offset_delta_uv [expr {abs($in_trim - $in_measure) * 1e6}]
