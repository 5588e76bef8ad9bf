# ==============================================================================
# Makefile : CMI readout channel, benches, tests and sign-off
# ==============================================================================

PYTHON  ?= python3
SIGNOFF ?= signoff
CONFIG  := signoff/channel.toml
JOBS    ?= $(shell nproc)
CORNER  ?= typical

.PHONY: all setup gmid frame bench unit test signoff lock clean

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

gmid: setup
	$(PYTHON) scripts/gmid.py sweep --out build/gmid
	$(PYTHON) scripts/gmid.py plot --table build/gmid --out doc/gmid.png

frame: setup
	$(SIGNOFF) sim $(CONFIG) frame --corner $(CORNER)

# one bench at one corner: make bench BENCH=wake CORNER=slow
bench: setup
	@test -n "$(BENCH)" || { echo "make: give BENCH=name" >&2; exit 1; }
	$(SIGNOFF) sim $(CONFIG) $(BENCH) --corner $(CORNER)

# ------------------------------------------------------------------------------
# Verification
# ------------------------------------------------------------------------------

unit: setup
	$(PYTHON) -m pytest -q tests

signoff: setup
	$(SIGNOFF) run $(CONFIG) -j $(JOBS)

test: unit signoff

lock:
	rsync -rl --exclude pending ../shared/lock/ .

clean:
	rm -rf build
