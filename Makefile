# ==============================================================================
# Makefile  Vanext receiver slice: build, lane and tests
# ==============================================================================

PYTHON  ?= python3
SIGNOFF ?= signoff
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all setup build lane test unit signoff pending plots clean model-params synth

all: build

setup:
	$(PYTHON) -m pip install --quiet -r requirements.txt

# ------------------------------------------------------------------------------
# Generated sources
# ------------------------------------------------------------------------------
# Generated netlists are committed; build writes them again from their
# generators, and git diff shows any drift.

build:
	$(PYTHON) channel/make_channel.py
	$(PYTHON) benches/patterns.py
	$(PYTHON) spice/behavioural/make_cmos_demux.py
	git diff --exit-code -- channel spice/behavioural benches/channel_stimulus.sp

# ------------------------------------------------------------------------------
# Main job: the transistor lane at the typical corner
# ------------------------------------------------------------------------------

lane: setup build
	$(SIGNOFF) sim signoff/vanext.toml lane_tt --corner tt

# ------------------------------------------------------------------------------
# Model parameter files for the logic bench
# ------------------------------------------------------------------------------
# Transistor extraction at the typical corner at 27, 0 and 100 C, about ten
# CPU minutes each, written to tests/cases.

model-params:
	$(PYTHON) model/make_params.py --signoff $(SIGNOFF)

# ------------------------------------------------------------------------------
# Logic synthesis
# ------------------------------------------------------------------------------
# Generic Yosys synthesis of vx_ctrl, which fails on any latch.

synth:
	mkdir -p build/synth
	yosys -q -l build/synth/yosys.log -s rtl/synth.ys
	grep -E "^ +[0-9]+ +cells$$" build/synth/yosys.log | tail -1

# ------------------------------------------------------------------------------
# Tests: unit tests, then signoff on every configuration
# ------------------------------------------------------------------------------

test: setup build unit signoff pending

unit:
	$(PYTHON) -m pytest -q tests

signoff:
	@for config in $(CONFIGS); do \
	  echo "== signoff run $$config"; \
	  $(SIGNOFF) run $$config || exit 1; \
	done

pending:
	@echo "== signoff/pending"
	@cat signoff/pending

plots:
	$(PYTHON) -m pip install --quiet -r requirements-plots.txt
	$(PYTHON) channel/plot_channel.py

clean:
	rm -rf build
