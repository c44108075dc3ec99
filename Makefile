# ============================================================================
#  Makefile               KNIPL build, tests and runs
# ============================================================================

SHELL   := /bin/bash
VENV    ?= .venv
PYTHON  := $(abspath $(VENV))/bin/python3
BUILD   := build
JOBS    ?= $(shell nproc)
CORNER  ?= tt

export PATH := $(abspath $(VENV))/bin:$(PATH)
export MPLCONFIGDIR := $(abspath $(BUILD))/matplotlib
export TMPDIR ?= /tmp

.PHONY: all env rtl tb test loop behavioural signoff clean

all: rtl

# ----------------------------------------------------------------------------
#  Environment
# ----------------------------------------------------------------------------

env: $(VENV)/.done

$(VENV)/.done: requirements.txt
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install --no-cache-dir -q -r requirements.txt
	touch $@

# ----------------------------------------------------------------------------
#  Logic
# ----------------------------------------------------------------------------

RTL := rtl/tdc_decode.sv rtl/phase_detect.sv rtl/loop_filter.sv rtl/dsm2.sv rtl/sequencer.sv rtl/knipl_logic.sv

rtl: $(BUILD)/rtl/knipl_cosim.vvp

$(BUILD)/rtl/knipl_cosim.vvp: $(RTL) benches/cosim/knipl_cosim.sv
	mkdir -p $(@D)
	iverilog -g2012 -o $@ $^

# ----------------------------------------------------------------------------
#  Tests
# ----------------------------------------------------------------------------

test: env rtl tb
	$(PYTHON) -m pytest -q tests

tb: $(RTL)
	mkdir -p $(BUILD)/tb
	@set -e; for bench in tb/*_tb.sv; do \
	    name=$$(basename $$bench .sv); \
	    iverilog -g2012 -o $(BUILD)/tb/$$name.vvp $(RTL) $$bench; \
	    vvp -n $(BUILD)/tb/$$name.vvp | tee $(BUILD)/tb/$$name.log; \
	    grep -q '^PASS' $(BUILD)/tb/$$name.log; \
	done

# ----------------------------------------------------------------------------
#  Runs
# ----------------------------------------------------------------------------

loop: env rtl
	signoff sim signoff/knipl.toml loop --corner $(CORNER)

signoff: env rtl
	signoff run signoff/knipl.toml -j $(JOBS)

clean:
	rm -rf $(BUILD)
