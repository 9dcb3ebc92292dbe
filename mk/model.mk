# Real-number model and its testbench, built with Verilator

MODEL_MAKEFILE := $(lastword $(MAKEFILE_LIST))
MODEL_DIR := build/model
MODEL_SOURCES := model/invif.sv model/invif_tb.sv

VERILATOR ?= verilator

.PHONY: model
model: $(MODEL_DIR)/invif_tb

# Verilator writes its C++ and objects under obj and links the binary there,
# so we copy it up once the build has finished.
$(MODEL_DIR)/invif_tb: $(MODEL_SOURCES) $(MODEL_MAKEFILE)
	@mkdir -p $(MODEL_DIR)
	$(VERILATOR) --binary -j 2 -Wall -Wno-DECLFILENAME --quiet-stats --timescale 1ns/1ps --top-module invif_tb \
	  --Mdir $(MODEL_DIR)/obj -o invif_tb $(MODEL_SOURCES)
	cp $(MODEL_DIR)/obj/invif_tb $@


# IRR of the model against trim code at every corner and against unit
# mismatch, with the spreads of the mismatch samples at ss_hot. Outside CI;
# doc/model_sweep.rst records the run.
SWEEP_DIR := build/model_sweep
SWEEP_CORNERS := tt,ss_hot,ss_cold,ff_cold,ss_hot_low
SWEEP_JOBS ?= 4

# signoff sim exits non-zero where a row misses, and it judges model_band
# at every corner it runs, so a miss outside the row's corners is printed
# and the sweep goes on. A run that failed leaves no parameters, which the
# sweep script refuses.
model-sweep: netlists layout model gnuplot
	$(SIGNOFF) sim signoff/invif.toml model model_codes --corner $(SWEEP_CORNERS) -j $(SWEEP_JOBS) --out $(SWEEP_DIR)/corners || \
	  echo "model-sweep: signoff sim reported a missed row or a failed run above"
	$(SIGNOFF) sim model/sweep.toml model --corner ss_hot -j $(SWEEP_JOBS) --out $(SWEEP_DIR)/samples || \
	  echo "model-sweep: signoff sim reported a missed row or a failed run above"
	$(TCLSH) model/sweep.tcl $(SWEEP_DIR)
	gnuplot -e "datadir='$(SWEEP_DIR)'; output='doc/model_trim.png'" doc/model_trim.gp
	gnuplot -e "datadir='$(SWEEP_DIR)'; output='doc/model_mismatch.png'" doc/model_mismatch.gp
