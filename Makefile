# ==============================================================================
# Makefile  Vanext receiver slice: build, lane and tests
# ==============================================================================

PYTHON  ?= python3
SIGNOFF ?= signoff
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all setup build lane budget model lane-trained model-params model-codes synth timing test unit signoff pending plots crossed clean

all: build

setup:
	$(PYTHON) -m pip install --quiet -r requirements.txt

# ------------------------------------------------------------------------------
# Generated sources
# ------------------------------------------------------------------------------
# Generated netlists are committed; build writes them again from their
# generators, and git diff shows any drift.

build:
	$(PYTHON) -m channel.make_channel
	$(PYTHON) -m benches.patterns
	$(PYTHON) spice/behavioural/make_cmos_demux.py
	$(PYTHON) -m benches.suppression --stimulus benches/next_stimulus.sp
	git diff --exit-code -- channel spice/behavioural benches/channel_stimulus.sp benches/next_stimulus.sp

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
	$(PYTHON) -m budget.budget --lane $(LANE_FIGURES)

# ------------------------------------------------------------------------------
# Model and trained lane at one corner
# ------------------------------------------------------------------------------
# CORNER picks the corner; lane-trained goes on to the transistor lane.

CORNER ?= tt

model:
	$(SIGNOFF) sim signoff/vanext.toml extraction --corner $(CORNER)

lane-trained:
	$(SIGNOFF) sim signoff/vanext.toml lane --corner $(CORNER)

# ------------------------------------------------------------------------------
# Model parameter files for the logic bench
# ------------------------------------------------------------------------------
# Transistor extraction at the typical corner at 27, 0 and 100 C, about ten
# CPU minutes each, written to tests/cases.

model-params:
	$(PYTHON) -m model.make_params --signoff $(SIGNOFF)

# ------------------------------------------------------------------------------
# Model codes for the suppression bench
# ------------------------------------------------------------------------------
# Codes, worst aggressor phase and the model's predicted suppression of
# finished model or lane runs at tt, slow and fast, written to
# lane/model_codes.toml with the digest of the sources that the runs read. The
# runs must come from this tree as it stands. MODEL_RUNS names the run
# folders. Left empty, the one finished run of each corner under
# build/signoff is taken.

MODEL_RUNS ?=

model-codes:
	$(PYTHON) -m model.write_codes $(MODEL_RUNS)

# ------------------------------------------------------------------------------
# Logic synthesis
# ------------------------------------------------------------------------------
# Generic Yosys synthesis of vx_ctrl, which fails on any latch.

synth:
	mkdir -p build/synth
	yosys -q -l build/synth/yosys.log -s rtl/synth.ys
	grep -E "^ +[0-9]+ +cells$$" build/synth/yosys.log | tail -1

# ------------------------------------------------------------------------------
# Timing estimate before placement
# ------------------------------------------------------------------------------
# vx_ctrl mapped to the kit's slow standard cells, buffer trees on nets of
# more than 12 loads, then OpenSTA at 156.25 MHz with a 5 % derate and no
# wire load. The kit's OpenROAD flow replaces this estimate.

SLOW_LIB := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_slow_1p08V_125C.lib

timing:
	mkdir -p build/timing
	yosys -q -l build/timing/yosys.log -c rtl/timing_map.tcl
	$(PYTHON) rtl/fanout_tree.py build/timing/vx_ctrl.v $(SLOW_LIB) build/timing/vx_ctrl_buffered.v \
	  --clock clk156 --clock clk312
	sta -no_init -exit rtl/timing_sta.tcl > build/timing/sta.log
	grep -E "^worst slack|^tns" build/timing/sta.log
	grep -E "cells$$|Chip area" build/timing/cells.txt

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
	$(PYTHON) -m channel.plot_channel

# ------------------------------------------------------------------------------
# Crossed corners, outside CI
# ------------------------------------------------------------------------------
# Each block's shortest bench at the crossings of the specification's ranges.
# Every run keeps its whole output, with the exit status on its last line,
# in build/crossed; doc/crossed_corners.rst records the results.

CROSSED         := slow_cold fast_hot slow_bcs fast_wcs
CROSSED_BENCHES := bias channel vga ctle sumnode comparator dfe_timing cmos_side delay
CROSSED_LOGS    := $(foreach c,$(CROSSED),$(foreach b,$(CROSSED_BENCHES),build/crossed/$(c).$(b).log))

crossed: $(CROSSED_LOGS)
	@grep -h "^row \|^exit" $(CROSSED_LOGS)

build/crossed/%.log:
	@mkdir -p build/crossed
	@corner=$(word 1,$(subst ., ,$*)); bench=$(word 2,$(subst ., ,$*)); \
	$(SIGNOFF) sim corners/$$corner.toml $$bench --corner $$corner > $@.run 2>&1; \
	echo "exit $$? $$bench $$corner" >> $@.run; mv $@.run $@

clean:
	rm -rf build
