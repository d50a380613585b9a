# ==============================================================================
#  Makefile   Build and test targets of the TROQ macro
# ==============================================================================

BUILD    ?= build
IVERILOG ?= iverilog
VVP      ?= vvp

# ==============================================================================
#  Test-mode counter: co-simulation model and RTL bench
# ==============================================================================

COUNT_RTL   := rtl/troq_count.sv
COSIM_RTL   := rtl/troq_count_cosim.sv
COSIM_DIR   := $(BUILD)/cosim
COSIM_VVP   := $(COSIM_DIR)/troq_count_cosim.vvp
COUNT_BENCH := tests/test_count_rtl.sv
COUNT_DIR   := $(BUILD)/count_rtl

.PHONY: cosim count-rtl count-rtl-long

# d_cosim loads this file through simulation="ivlng" in benches/count.sp
cosim: $(COSIM_VVP)

$(COSIM_VVP): $(COSIM_RTL) $(COUNT_RTL)
	mkdir -p $(@D)
	$(IVERILOG) -g2012 -Wall -s troq_count_cosim -o $@ $^

# Self-checking bench, about 25 s
count-rtl: $(COUNT_DIR)/test_count_rtl.vvp
	$(VVP) -n $<

$(COUNT_DIR)/test_count_rtl.vvp: $(COUNT_BENCH) $(COUNT_RTL)
	mkdir -p $(@D)
	$(IVERILOG) -g2012 -Wall -s test_count_rtl -o $@ $^

# Adds the 15-bit windows at 10 MHz and 1 MHz, about 15 minutes
count-rtl-long: $(COUNT_DIR)/test_count_rtl_long.vvp
	$(VVP) -n $<

$(COUNT_DIR)/test_count_rtl_long.vvp: $(COUNT_BENCH) $(COUNT_RTL)
	mkdir -p $(@D)
	$(IVERILOG) -g2012 -Wall -DLONG_CASES -s test_count_rtl -o $@ $^

# ==============================================================================
#  Drawn QVCO core: KLayout script with the kit's PCells
# ==============================================================================

KLAYOUT      ?= klayout
KLAYOUT_PATH ?= $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout

.PHONY: layout

# Always redrawn (about 6 s), so a patched script never meets an older GDS
layout:
	mkdir -p $(BUILD)/layout
	KLAYOUT_PATH=$(KLAYOUT_PATH) $(KLAYOUT) -zz -rd output=$(BUILD)/layout/troq_qvco.gds -r layout/troq_qvco.py

# ==============================================================================
#  Set-up, main job and tests
# ==============================================================================

PYTHON  ?= python3
SIGNOFF ?= signoff
SETUP   := $(BUILD)/.setup
CONFIGS := $(filter-out %.limits.toml signoff/dev_%,$(wildcard signoff/*.toml))
OSC_RUN := $(BUILD)/signoff/troq.sim.osc/spec/osc/tt

MODEL_RUN := $(BUILD)/signoff/troq.sim.model/spec/model/tt

.PHONY: setup osc model-pn test pytest signoff-run

setup: $(SETUP)

$(SETUP): requirements.txt
	$(PYTHON) -m pip install --quiet --no-cache-dir --root-user-action=ignore -r requirements.txt
	mkdir -p $(@D)
	touch $@

# Whole circuit at tt: figures on the terminal, I and Q in build/osc_tt.png
osc: setup
	$(SIGNOFF) sim signoff/troq.toml osc --corner tt --samples 0
	$(PYTHON) benches/plot_osc.py $(OSC_RUN)/osc_run1.txt $(BUILD)/osc_tt.png

# Model at tt: figures on the terminal, phase-noise estimate in build/model_pn_tt.png
model-pn: setup layout
	$(SIGNOFF) sim signoff/troq.toml model --corner tt
	$(PYTHON) benches/plot_model_pn.py $(MODEL_RUN)/model_pn_curve.txt $(BUILD)/model_pn_tt.png

pytest: setup cosim
	$(PYTHON) -m pytest -q

signoff-run: setup cosim layout
	@for config in $(CONFIGS); do \
	    echo "== signoff run $$config"; \
	    $(SIGNOFF) run $$config || exit 1; \
	done

test: pytest signoff-run
	@echo "== open items (signoff/pending)"
	@cat signoff/pending
