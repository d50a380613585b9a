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
#  Test-mode counter: cocotb bench, reset test and OpenROAD flow
# ==============================================================================

LOGIC_DIR   := $(BUILD)/logic
RESET_BENCH := tests/test_count_reset.sv

.PHONY: logic flow

# Both runs go on when one fails, and the figures come only from their logs,
# so a run that did not finish gives no figure (about 35 s)
logic: setup
	rm -rf $(LOGIC_DIR)
	mkdir -p $(LOGIC_DIR)
	-$(PYTHON) tests/cocotb/run_bench.py $(LOGIC_DIR)/cocotb >$(LOGIC_DIR)/bench.log 2>&1
	-$(IVERILOG) -g2012 -Wall -s test_count_reset -o $(LOGIC_DIR)/reset.vvp $(RESET_BENCH) $(COUNT_RTL) \
	    >$(LOGIC_DIR)/reset.log 2>&1 && $(VVP) -n $(LOGIC_DIR)/reset.vvp >>$(LOGIC_DIR)/reset.log 2>&1
	$(PYTHON) -m troq.logic_figures $(LOGIC_DIR)/bench.log $(LOGIC_DIR)/reset.log

# ORFS on one thread into build/flow (about 4.5 CPU-minutes)
flow:
	bash flow/run.sh

# ==============================================================================
#  Drawn QVCO core: KLayout script with the kit's PCells
# ==============================================================================

KLAYOUT      ?= klayout
KLAYOUT_PATH ?= $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout

.PHONY: layout

EXTRACTED := build/extracted

# Always redrawn (about 10 s), so a patched script never meets an older GDS or
# netlist. Magic's netlist (signoff extract, written only when the layout
# matches its schematic) is then written again with its parallel fingers
# merged and every tail group named from its nets (XNB_xci_td_xci_ts), and that
# is the extracted core that every bench simulates. A layout that does not
# match leaves no netlist, and signoff's lvs check reports why.
layout:
	mkdir -p $(BUILD)/layout
	rm -f $(EXTRACTED)/troq_qvco.spice $(EXTRACTED)/troq_qvco_merged.spice
	KLAYOUT_PATH=$(KLAYOUT_PATH) $(KLAYOUT) -zz -rd output=$(BUILD)/layout/troq_qvco.gds -r layout/troq_qvco.py
	$(SIGNOFF) extract layout/extract.toml troq_qvco || echo "layout: signoff extract failed, so no netlist of the drawn core was written"
	if [ -f $(EXTRACTED)/troq_qvco.spice ]; then \
	    $(PYTHON) layout/merge_parallel.py $(EXTRACTED)/troq_qvco.spice $(EXTRACTED)/troq_qvco_merged.spice \
	        NB ENT BE0 BE1 BE2 VBC --probe NB; fi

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

# Every target that simulates builds what its benches read first: the drawn
# core (layout), the Python packages of the posts (setup) and, for the count
# benches, the co-simulation model (cosim). tests/test_makefile.py keeps it so.

# Whole circuit at tt: figures on the terminal, I and Q in build/osc_tt.png
osc: setup layout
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

# ==============================================================================
#  Datasheet and long sweeps
# ==============================================================================

RUN             ?= $(BUILD)/signoff/troq
CORE_RUN        ?= $(BUILD)/signoff/troq_qvco
DATASHEET_LABEL ?=
RUN_FOLDERS     ?= $(RUN) $(CORE_RUN)
SWEEP_SAMPLES   ?= 100
SWEEP_RUN       := $(BUILD)/signoff/troq.sim.quad

.PHONY: datasheet datasheet-tables datasheet-plots sweeps run-present count-points

datasheet: datasheet-tables datasheet-plots

# The datasheet and the count settings are rendered from the last signoff run
# and never start one, because a whole run takes hours. Without a run the
# target stops and names the command that makes it.
run-present:
	@for folder in $(RUN_FOLDERS); do \
	    if [ ! -f $$folder/report.json ]; then \
	        echo "make: no signoff run in $$folder (no report.json). Run 'make signoff-run' (or 'make test') first." >&2; \
	        exit 1; \
	    fi; \
	done

# Reads the last signoff run of both configurations; the label defaults to the commit checked out
datasheet-tables: run-present setup
	$(PYTHON) doc/make_datasheet_tables.py --run $(RUN) --core-run $(CORE_RUN) \
	    $(if $(DATASHEET_LABEL),--label "$(DATASHEET_LABEL)") --output doc/datasheet_tables.rst

datasheet-plots: run-present setup
	$(PYTHON) doc/make_datasheet_plots.py --run $(RUN) --folder doc
	$(PYTHON) benches/plot_osc.py $(RUN)/spec/osc/tt/osc_run1.txt doc/osc_tt.png

# The count bench's band and control at each corner, from the tune runs of the
# last signoff run. The count bench must then be run again.
count-points: RUN_FOLDERS = $(RUN)
count-points: run-present setup
	$(PYTHON) benches/make_count_points.py --run $(RUN) --output benches/count_points.inc \
	    --label "the tune runs of the signoff run in $(RUN) (extracted core), commit $$(git rev-parse --short HEAD)"

# 100 quad runs at tt, about 230 CPU-minutes. doc/sweeps.rst is written even when
# samples fail, and the target then fails.
sweeps: setup layout
	status=0; \
	$(SIGNOFF) sim signoff/troq.toml quad --corner tt --samples $(SWEEP_SAMPLES) || status=$$?; \
	$(PYTHON) doc/make_sweeps_table.py --run $(SWEEP_RUN) --samples $(SWEEP_SAMPLES) --sim-status $$status \
	    --label "signoff sim on commit $$(git rev-parse --short HEAD)"
