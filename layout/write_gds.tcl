# Draw the section and write it flat to $env(LAYOUT_DIR)/complex_section.gds

source [file join [file dirname [file normalize [info script]]] complex_section.tcl]
set out $env(LAYOUT_DIR)

section::draw

# Magic merges the resistor implant of neighbouring resistors only against
# the top cell it writes, which leaves 0.33 um rpm slivers inside every unit
# of a hierarchical section. We write a flat copy to keep the merge whole.
cellname rename complex_section section_hierarchy
load section_hierarchy
flatten -dotoplabels complex_section
load complex_section
gds write [file join $out complex_section.gds]
quit -noprompt
