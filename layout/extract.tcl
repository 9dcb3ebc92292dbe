# Extract the flat section with parallel fingers merged, for simulation

set out $env(LAYOUT_DIR)
gds read [file join $out complex_section.gds]
load complex_section
select top cell

# Every finger as its own device made the operating point of a filter take
# 1555 Newton iterations where the schematic takes 270; merged groups come
# out as one device with M.
extract path $out
extract all
ext2spice lvs
ext2spice cthresh 0
ext2spice merge conservative
ext2spice -p $out -o [file join $out complex_section_magic.spice]
quit -noprompt
