# The drawn section: Magic writes the GDS, and the LVS schematic gathers its levels.
# Magic runs in an empty folder, because load takes any .mag of the same name
# from the working folder and the drawing would land on top of it.

LAYOUT_DIR := build/layout
LAYOUT_SCRIPTS := $(filter-out layout/extract.tcl layout/fingers.tcl layout/coupling.tcl,$(wildcard layout/*.tcl))
MAGICRC ?= $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

layout_saved_goal := $(.DEFAULT_GOAL)

.PHONY: layout
layout: $(LAYOUT_DIR)/complex_section.gds $(LAYOUT_DIR)/complex_section.spice \
  $(LAYOUT_DIR)/complex_section_extracted.spice

$(LAYOUT_DIR)/complex_section.gds: $(LAYOUT_SCRIPTS)
	@test -f "$(MAGICRC)" || { echo "$@: no magicrc at '$(MAGICRC)', is PDK_ROOT set?" >&2; exit 1; }
	@rm -rf $@ $(LAYOUT_DIR)/magic
	@mkdir -p $(LAYOUT_DIR)/magic
	cd $(LAYOUT_DIR)/magic && LAYOUT_DIR=$(abspath $(LAYOUT_DIR)) magic -dnull -noconsole \
	  -rcfile $(MAGICRC) $(abspath layout/write_gds.tcl) > ../magic.log 2>&1 || \
	  { tail -20 ../magic.log >&2; exit 1; }
	@test -s $@ || { echo "$@: Magic wrote no GDS, see $(LAYOUT_DIR)/magic.log" >&2; exit 1; }

# the netlist that the benches simulate
$(LAYOUT_DIR)/complex_section_extracted.spice: $(LAYOUT_DIR)/complex_section.gds \
  $(LAYOUT_DIR)/complex_section.spice layout/extract.tcl layout/fingers.tcl
	@rm -f $@ $(LAYOUT_DIR)/complex_section_magic.spice
	@mkdir -p $(LAYOUT_DIR)/magic
	cd $(LAYOUT_DIR)/magic && LAYOUT_DIR=$(abspath $(LAYOUT_DIR)) magic -dnull -noconsole \
	  -rcfile $(MAGICRC) $(abspath layout/extract.tcl) > ../extract.log 2>&1 || \
	  { tail -20 ../extract.log >&2; exit 1; }
	@test -s $(LAYOUT_DIR)/complex_section_magic.spice || \
	  { echo "$@: Magic wrote no netlist, see $(LAYOUT_DIR)/extract.log" >&2; exit 1; }
	tclsh layout/fingers.tcl $(LAYOUT_DIR)/complex_section_magic.spice $(LAYOUT_DIR)/complex_section.spice \
	  complex_section > $@.tmp
	@mv $@.tmp $@

# the section's schematic with every subcircuit it instantiates, for LVS
$(LAYOUT_DIR)/complex_section.spice: $(NETLIST_DIR)/transconductor.spice $(NETLIST_DIR)/cmfb.spice \
  $(NETLIST_DIR)/trim_cap.spice netlist/integrator.spice netlist/complex_section.spice
	@mkdir -p $(LAYOUT_DIR)
	cat $^ > $@

.DEFAULT_GOAL := $(layout_saved_goal)
