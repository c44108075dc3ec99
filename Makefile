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

.PHONY: all env rtl tb reset_test test loop model behavioural blocks phase outstage timing loop_response crossings signoff clean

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

RTL := rtl/synchroniser.sv rtl/tdc_decode.sv rtl/phase_detect.sv rtl/normaliser.sv \
       rtl/loop_filter.sv rtl/dsm2.sv rtl/sequencer.sv rtl/gain_cal.sv rtl/lock_detect.sv \
       rtl/watchdog.sv rtl/regs.sv rtl/knipl_logic.sv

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

# The reset test alone, printing logic.unknown_outputs
reset_test: $(RTL) tb/knipl_reset_tb.sv
	mkdir -p $(BUILD)/tb
	iverilog -g2012 -o $(BUILD)/tb/knipl_reset_tb.vvp $(RTL) tb/knipl_reset_tb.sv
	vvp -n $(BUILD)/tb/knipl_reset_tb.vvp

# ----------------------------------------------------------------------------
#  Runs
# ----------------------------------------------------------------------------

# The 40-cycle transistor loop from a 50 ps step, over an hour of one core,
# so it stays out of CI. Each corner's figures are kept in build/loop.
loop: env rtl
	mkdir -p $(BUILD)/loop
	signoff sim benches/loop_long.toml loop40 --corner $(CORNER) --out $(BUILD)/loop/$(CORNER) \
	    | tee $(BUILD)/loop/$(CORNER).txt

# The model at one corner (block and noise runs, then the cases with cocotb
# driving the RTL in Verilator, then the jitter and spur estimate), 10 to 13
# minutes of one core, with its lock and phase-noise plots. signoff sim exits
# with an error while any row of the bench is unmet, so the plots are drawn
# from whatever results the run left, and fail if it left none.
MODEL_RUN := $(BUILD)/signoff/knipl.sim.model/spec/model/$(CORNER)

model: env
	-signoff sim signoff/knipl.toml model --corner $(CORNER)
	$(PYTHON) -m model.plot $(MODEL_RUN)/model_results.npz doc/plots/lock_model.png \
	    --title "Lock from reset at $(CORNER), edge-by-edge model with the RTL in cocotb"
	$(PYTHON) -m model.noise_plot $(MODEL_RUN)/noise.json doc/plots/phase_noise.png \
	    "Core clock at $(CORNER), estimate on the model's fitted loop (schematic)"

# The loop from reset on behavioural stand-ins, 20 to 40 minutes of one core.
behavioural: env rtl
	mkdir -p $(BUILD)/behavioural
	ngspice -b behavioural/loop.sp > $(BUILD)/behavioural/loop.out
	$(PYTHON) behavioural/plot_lock.py $(BUILD)/behavioural/lock_behavioural.log doc/plots/lock_behavioural.png \
	    --fcw $$(sed -n 's/^knipl_cosim: FCW \([0-9.]*\),.*/\1/p' $(BUILD)/behavioural/loop.out)

# Each block's own bench at one corner, as signoff sim runs it
BLOCK_BENCHES := ckv_buf div_cml div_out counter retimer enable_sweep dco tdc

blocks: env
	@set -e; for bench in $(BLOCK_BENCHES); do \
	    signoff sim signoff/knipl.toml $$bench --corner $(CORNER); \
	done

# The phase sweep at each corner, about 1 to 2 hours of one core each, so it
# stays out of CI. Each corner's figures are kept in build/phase.
phase: env
	mkdir -p $(BUILD)/phase
	@set -e; for corner in tt ss ff; do \
	    rm -rf $(BUILD)/phase/$$corner; \
	    signoff sim benches/sweeps.toml phase --corner $$corner --out $(BUILD)/phase/$$corner \
	        | tee $(BUILD)/phase/$$corner.txt; \
	done

# The output stage with the logic through every gear change, an outage and an
# FCW relock, 29 to 40 minutes of one core a corner, so it stays out of CI.
outstage: env rtl
	mkdir -p $(BUILD)/outstage
	@set -e; for corner in tt ss ff; do \
	    rm -rf $(BUILD)/outstage/$$corner; \
	    signoff sim benches/sweeps.toml outstage --corner $$corner --out $(BUILD)/outstage/$$corner \
	        | tee $(BUILD)/outstage/$$corner.txt; \
	done

# Logic synthesis and timing at ss with the 5% derate, and power at tt with
# the tracking gear's activity, about 3 minutes of one core
timing: env
	mkdir -p $(BUILD)/timing
	set -o pipefail; $(PYTHON) flow/timing.py --out $(BUILD)/timing | tee $(BUILD)/timing/timing.txt

# Bandwidth and peaking of the tracking loop for the RTL's latencies
loop_response: env
	$(PYTHON) flow/loop_response.py

# Each block's bench at the crossings of the specification's ranges (slow
# and cold, fast and hot at low supply, typical with high and low
# passives), about an hour of one core, so it stays out of CI. The report is
# kept in build/crossings.
crossings: env
	mkdir -p $(BUILD)/crossings
	signoff run benches/crossings.toml -j $(JOBS) --out $(BUILD)/crossings/signoff \
	    | tee $(BUILD)/crossings/report.txt

signoff: env rtl
	signoff run signoff/knipl.toml -j $(JOBS)

clean:
	rm -rf $(BUILD)
