# ==============================================================================
# Makefile : CMI readout channel, benches, tests and sign-off
# ==============================================================================

PYTHON  ?= python3
SIGNOFF ?= signoff
CONFIG  := signoff/channel.toml
JOBS    ?= $(shell nproc)
CORNER  ?= typical

.PHONY: all setup tables gmid plots frame bench crossings datasheet datasheet-plots model-records layout layout-plot logic flow register-netlist unit test signoff lock clean

all: test

# ------------------------------------------------------------------------------
# Set-up
# ------------------------------------------------------------------------------

setup: build/.setup

build/.setup: requirements.txt
	@command -v ngspice >/dev/null || { echo "make: ngspice is not installed" >&2; exit 1; }
	@command -v $(SIGNOFF) >/dev/null || { echo "make: signoff is not installed" >&2; exit 1; }
	@test -d "$(PDK_ROOT)/ihp-sg13g2" || { echo "make: PDK_ROOT does not hold ihp-sg13g2" >&2; exit 1; }
	$(PYTHON) -m pip install -q --no-cache-dir -r requirements.txt
	@mkdir -p build && touch $@

# ------------------------------------------------------------------------------
# Design
# ------------------------------------------------------------------------------

tables: setup
	$(PYTHON) scripts/gmid.py sweep --out build/gmid

# doc/gmid.png is committed, so this target rewrites it
gmid: tables
	$(PYTHON) scripts/gmid.py plot --table build/gmid --out doc/gmid.png

# doc/frame.png is committed, so this target rewrites it
plots: setup layout
	$(SIGNOFF) sim $(CONFIG) frame --corner typical --out build/plots/frame
	$(PYTHON) scripts/plot_frame.py build/plots/frame/spec/frame/typical/frame.dat --out doc/frame.png \
	  --title "Frame at 100 nA, typical corner, extracted core (make plots)"

frame: setup layout
	$(SIGNOFF) sim $(CONFIG) frame --corner $(CORNER)

# one bench at one corner: make bench BENCH=wake CORNER=slow
bench: setup layout
	@test -n "$(BENCH)" || { echo "make: give BENCH=name" >&2; exit 1; }
	$(SIGNOFF) sim $(CONFIG) $(BENCH) --corner $(CORNER)

# Each block's shortest bench and the whole frame at the crossings of the
# specification's ranges. Results go to build/crossings/summary.txt and are
# recorded in doc/crossings.rst.
CROSS_CONFIG  := benches/crossings/crossings.toml
CROSS_CORNERS := fast_low,slow_high,slow_bcs,fast_wcs
CROSS_BENCHES := block_cmi_core block_pd_clamp block_bias_ref block_level_shift block_col_buffer block_trim_ctrl block_trim_register frame startup

crossings: setup layout
	@rm -rf build/crossings && mkdir -p build/crossings
	@# a missed row is a result to record, so every bench runs and keeps its exit status
	for bench in $(CROSS_BENCHES); do \
	  $(SIGNOFF) sim $(CROSS_CONFIG) $$bench --corner $(CROSS_CORNERS) --samples 0 \
	    --out build/crossings/$$bench > build/crossings/$$bench.txt 2>&1; \
	  echo "$$bench: signoff sim exit status $$?" >> build/crossings/$$bench.txt; \
	done
	cat build/crossings/*.txt > build/crossings/summary.txt
	@cat build/crossings/summary.txt

# Datasheet cases at typical, slow and fast, outside CI. Figures go to
# build/datasheet/summary.txt, and the target fails when a bench fails.
datasheet: setup layout
	bash scripts/datasheet_runs.sh build/datasheet

# doc/datasheet_*.png are committed, so this target rewrites them
datasheet-plots: setup
	$(PYTHON) scripts/plot_datasheet.py build/datasheet --out doc --name "make datasheet"

# Long records from the model at one corner: make model-records CORNER=slow.
# The tables in doc/records/ are committed, so this target rewrites them, and
# the typical corner's plots as well.
model-records: setup layout
	$(SIGNOFF) sim $(CONFIG) model --corner $(CORNER) --samples 0 --out build/model-records/$(CORNER)
	$(PYTHON) scripts/model_records.py all --params build/model-records/$(CORNER)/spec/model/$(CORNER)/model_parameters.json --out build/model-records/$(CORNER)
	mkdir -p doc/records/$(CORNER)
	cp build/model-records/$(CORNER)/model_*.csv doc/records/$(CORNER)/
	if [ "$(CORNER)" = typical ]; then cp build/model-records/typical/model_noise.png build/model-records/typical/model_linearity.png doc/; fi

# ------------------------------------------------------------------------------
# Layout
# ------------------------------------------------------------------------------

layout: setup
	$(PYTHON) scripts/layout_core.py --out build/gds/cmi_core.gds

# doc/layout_core.png is committed, so this target rewrites it
layout-plot: layout
	$(PYTHON) scripts/plot_layout.py build/gds/cmi_core.gds --out doc/layout_core.png

# ------------------------------------------------------------------------------
# Sequencer
# ------------------------------------------------------------------------------

# testbench and reset test in Icarus
logic:
	bash benches/logic/run.sh

# synthesis to a routed sequencer, with its slack at slow and fast
flow: setup
	bash scripts/flow.sh

# benches/lib/trim_register_cells.spice is committed, so this target rewrites it
register-netlist:
	bash scripts/register_netlist.sh

# ------------------------------------------------------------------------------
# Verification
# ------------------------------------------------------------------------------

unit: setup
	$(PYTHON) -m pytest -q tests

# the core first, since the channel benches simulate its extracted layout
signoff: setup layout
	$(SIGNOFF) run signoff/core.toml -j $(JOBS)
	$(SIGNOFF) run $(CONFIG) -j $(JOBS)

test: tables unit signoff

lock:
	rsync -rl --exclude pending ../shared/lock/ .

clean:
	rm -rf build
