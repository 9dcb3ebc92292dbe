# Datasheet: the rows table and plots from the last sign-off run and the fc_codes sweeps

DATASHEET_DIR := build/datasheet
DATASHEET_PYTHON ?= python3
FC_CODES_CORNERS := tt,ss_hot,ss_cold,ff_cold,ss_hot_low
FILTER_RUN := build/signoff/invif
SECTION_RUN := build/signoff/complex_section

.PHONY: fc-codes zout datasheet

# Every corner in one call, into a folder of its own
fc-codes: netlists layout
	$(SIGNOFF) sim signoff/invif.toml fc_codes --corner $(FC_CODES_CORNERS) \
	  -j 4 --out $(DATASHEET_DIR)/fc_codes

# Differential output impedance at every corner, for the datasheet's output table
zout: netlists layout
	$(SIGNOFF) sim signoff/invif.toml zout --corner $(FC_CODES_CORNERS) \
	  -j 4 --out $(DATASHEET_DIR)/zout

# Plots first, so that they are drawn even while one configuration's run is missing
datasheet: gnuplot
	$(DATASHEET_PYTHON) doc/datasheet_data.py --filter-run $(FILTER_RUN) \
	  --fc-codes $(DATASHEET_DIR)/fc_codes/spec/fc_codes --output-dir $(DATASHEET_DIR)
	@for plot in irr_corners irr_mismatch fc_codes; do \
	  echo "gnuplot doc/$$plot.gp"; \
	  test -s $(DATASHEET_DIR)/$$plot.txt || { echo "datasheet: no $(DATASHEET_DIR)/$$plot.txt" >&2; exit 1; }; \
	  gnuplot -e "datadir='$(DATASHEET_DIR)'; output='doc/$$plot.png'" doc/$$plot.gp || exit 1; \
	done
	$(DATASHEET_PYTHON) doc/datasheet_table.py --filter-run $(FILTER_RUN) \
	  --section-run $(SECTION_RUN) --output doc/datasheet_table.rst

