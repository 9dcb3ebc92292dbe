# Invif: netlists, unit tests, the typical response and sign-off

SIGNOFF ?= signoff
TCLSH ?= tclsh
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
TYP_DIR := build/signoff/invif.sim.typ/spec/typ/tt

.PHONY: all typ transconductor headroom crossings picture unit test signoff clean gnuplot model-sweep
all: netlists unit

include mk/netlists.mk
include mk/layout.mk
include mk/model.mk
include mk/datasheet.mk

unit: netlists model
	$(TCLSH) tests/netlist_check.tcl
	$(TCLSH) tests/all.tcl

# Trimmed at tt, both sequences from 0.5 to 3.5 MHz
typ: netlists layout gnuplot
	$(SIGNOFF) sim signoff/invif.toml typ --corner tt
	gnuplot -e "datafile='$(TYP_DIR)/typ_response.txt'; output='doc/typ_response.png'" doc/typ_response.gp

# As root we install gnuplot the way .ci/run installs its packages; anyone
# else gets one line naming the package.
gnuplot:
	@command -v gnuplot >/dev/null 2>&1 || { \
	  if [ "$$(id -u)" = 0 ] && command -v apt-get >/dev/null 2>&1; then \
	    echo "make: installing the Debian package gnuplot-nox"; \
	    apt-get update -qq && DEBIAN_FRONTEND=noninteractive apt-get install -y -qq gnuplot-nox >/dev/null; \
	  else \
	    echo "make typ needs gnuplot: install the Debian package gnuplot-nox" >&2; exit 1; \
	  fi; }
	@command -v gnuplot >/dev/null 2>&1 || { echo "make: gnuplot-nox did not install" >&2; exit 1; }

# One unit at every corner, for the budgets
transconductor: netlists
	$(SIGNOFF) sim signoff/invif.toml transconductor --corner tt,ss_hot,ss_cold,ff_cold

# Saturation margins of the cmfb, the tails and the loads at every corner, on
# the schematic. --schematic reads the section's schematic from build/layout,
# so it needs layout as much as the extracted benches do.
headroom: netlists layout
	$(SIGNOFF) sim signoff/invif.toml headroom --schematic --corner tt,ss_hot,ss_cold,ff_cold

# The drawn section as a picture, with the kit's layer colours
PYTHON_EXE ?= python3
picture: layout
	$(PYTHON_EXE) layout/picture.py $(LAYOUT_DIR)/complex_section.gds doc/layout.png

# Each block's shortest bench once at the crossings, outside CI; the log is
# what doc/crossings.rst records
CROSSINGS := ss_cold_low,ff_hot_low,ss_hot_low,ff_cold_high,ff_hot_high
crossings: netlists layout
	@mkdir -p build
	@status=0; \
	{ for bench in startup cmfb transconductor fc im3 wake; do \
	    $(SIGNOFF) sim crossings/crossings.toml $$bench --corner $(CROSSINGS) || status=1; \
	  done; \
	  $(SIGNOFF) sim crossings/crossings.toml headroom --schematic --corner $(CROSSINGS) || status=1; \
	  exit $$status; } > build/crossings.log 2>&1; status=$$?; cat build/crossings.log; exit $$status

# Every configuration, whole; a missed row that stands in signoff/pending keeps it OPEN
signoff: netlists layout model
	@status=0; \
	for config in $(CONFIGS); do \
	  echo "== $(SIGNOFF) run $$config"; \
	  $(SIGNOFF) run $$config > build/$$(basename $$config .toml).log 2>&1; \
	  code=$$?; \
	  cat build/$$(basename $$config .toml).log; \
	  verdict=$$(tail -n 1 build/$$(basename $$config .toml).log); \
	  case "$$verdict" in \
	    "SIGNOFF PASS"*|"SIGNOFF OPEN"*) ;; \
	    *) echo "$$config: $$verdict (exit $$code)"; status=1 ;; \
	  esac; \
	  [ $$code -eq 0 ] || status=1; \
	done; \
	echo "== signoff/pending"; cat signoff/pending; \
	exit $$status

test: unit signoff

clean:
	rm -rf build
