# Extract the flat section one device per finger, for simulation

set out $env(LAYOUT_DIR)
gds read [file join $out complex_section.gds]
load complex_section
select top cell

# Each finger comes out with its own share of the diffusion. Magic's merge
# writes one finger's ad and as times M and so moves junction area between
# nets, so layout/fingers.tcl regroups the fingers instead. Left per finger,
# the operating point of a filter took 1555 Newton iterations where the
# schematic takes 270.
extract path $out
extract all
ext2spice lvs
ext2spice cthresh 0
ext2spice merge none
ext2spice -p $out -o [file join $out complex_section_magic.spice]
quit -noprompt
