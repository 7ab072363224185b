# ==============================================================================
# Makefile  Vanext receiver slice: build, lane and tests
# ==============================================================================

PYTHON  ?= python3
SIGNOFF ?= signoff
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all setup build lane budget test unit signoff pending plots clean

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
# Budget: cursors, canceller fit, training time and energy
# ------------------------------------------------------------------------------
# LANE_FIGURES is the printed output of a lane run. The default holds the
# figures of the lane_tt run given in the README.

LANE_FIGURES ?= tests/cases/budget_lane_tt.txt

budget: setup
	$(PYTHON) budget/budget.py --lane $(LANE_FIGURES)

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
