# harcap

SIGNOFF ?= signoff
PYTHON ?= python3
PDK_ROOT ?= /opt/pdk
export PDK_ROOT
CONFIG := signoff/harcap.toml
CORNER ?= tt
TEMP ?=
RANGE ?=

# Make passes command-line variables to its recipes, and iverilog takes TEMP as its
# temporary folder when TMPDIR is unset, so these names never reach the tools.
unexport CORNER TEMP RANGE

# corner name from process and temperature
corner_tt := tt
corner_ss := $(if $(filter 125,$(TEMP)),ss_hot,ss_cold)
corner_ff := ff_hot
corner := $(or $(corner_$(CORNER)),$(error CORNER must be tt, ss or ff))
at_temp := $(if $(TEMP),--at temp=$(TEMP))
at_range := $(if $(RANGE),--at range=$(RANGE))
# the wake and model benches have a bench of their own for range 1, whose rows alone it runs
range_bench = $(1)$(if $(filter 1,$(RANGE)),_range1)

COSIM := build/rtl/harcap_seq_cosim.vvp
PYDEPS := build/python.stamp
MODEL_OSDI := build/model/harcap.osdi
LAYOUT_CORE := build/layout/harcap_amp.gds build/layout/harcap_replica.gds
LEAVES := harcap_switch harcap_inject harcap_comp
LAYOUT_GDS := $(LAYOUT_CORE) $(LEAVES:%=build/layout/%.gds)
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

.PHONY: all rtl sim mc test pytest signoff pending layout extract selftest model thd plots clean

all: rtl

# install the Python packages that the scripts and tests import
$(PYDEPS): requirements.txt
	mkdir -p $(dir $@)
	$(PYTHON) -m pip install --no-cache-dir --disable-pip-version-check --root-user-action=ignore -q -r requirements.txt
	touch $@

rtl: $(COSIM)

RTL := rtl/harcap_seq.sv rtl/harcap_clock_gate.sv

$(COSIM): $(RTL) tb/harcap_seq_cosim.sv
	mkdir -p $(dir $@)
	iverilog -g2012 -o $@ tb/harcap_seq_cosim.sv $(RTL)

sim: rtl $(LAYOUT_GDS) $(PYDEPS)
	$(SIGNOFF) sim $(CONFIG) $(call range_bench,wake) --corner $(corner) $(at_temp)

mc: $(LAYOUT_GDS)
	$(SIGNOFF) sim $(CONFIG) cm_mc --corner tt --samples 30 $(at_range)

pytest: $(PYDEPS)
	$(PYTHON) -m pytest -v tests

# run every configuration whole, then show what stays open
signoff: rtl layout $(MODEL_OSDI) $(PYDEPS)
	@status=0; \
	for config in $(filter-out %.limits.toml,$(wildcard signoff/*.toml)); do \
	  echo "signoff run $$config"; \
	  $(SIGNOFF) run $$config || status=1; \
	done; \
	$(MAKE) -s pending; \
	exit $$status

pending:
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

test: pytest signoff

# draw the core and each leaf, with their LEF abstracts;
# `make layout` always redraws, since a planted fault patches a script
$(LAYOUT_CORE) &: layout/harcap_core.tcl layout/harcap_draw.tcl
	$(MAGIC) layout/harcap_core.tcl

build/layout/%.gds: layout/%.tcl layout/harcap_draw.tcl
	$(MAGIC) layout/$*.tcl

layout:
	$(MAGIC) layout/harcap_core.tcl
	$(foreach leaf,$(LEAVES),$(MAGIC) layout/$(leaf).tcl &&) true

extract: layout
	$(foreach cell,harcap_amp harcap_replica $(LEAVES),$(SIGNOFF) extract signoff/$(cell).toml &&) true

# run the tester-mode bench at one corner
selftest: rtl $(LAYOUT_GDS) $(PYDEPS)
	$(SIGNOFF) sim $(CONFIG) selftest --corner $(corner) $(at_temp) $(at_range)

$(MODEL_OSDI): model/harcap.va
	mkdir -p $(dir $@)
	openvaf model/harcap.va -o $@

model: rtl $(LAYOUT_GDS) $(MODEL_OSDI) $(PYDEPS)
	$(SIGNOFF) sim $(CONFIG) $(call range_bench,model) --corner $(corner) $(at_temp)

clean:
	rm -rf build

# Datasheet plots from runs at typical, outside CI
PLOTS_DIR := build/plots
PYTHON_EXE ?= python3

plots: rtl $(LAYOUT_GDS) $(PYDEPS)
	rm -rf $(PLOTS_DIR)
	$(SIGNOFF) sim $(CONFIG) dm_loop cm_loop wake selftest --corner tt --samples 0 -j $(JOBS) --out $(PLOTS_DIR)/tt
	$(SIGNOFF) sim $(CONFIG) cm_mc --corner tt --samples 30 -j $(JOBS) --out $(PLOTS_DIR)/mc
	$(PYTHON) scripts/plot_loops.py $(PLOTS_DIR)/tt/spec/dm_loop/tt/loop.dat $(PLOTS_DIR)/tt/spec/cm_loop/tt/loop.dat doc/loop_gain.png
	$(PYTHON) scripts/plot_wake.py $(PLOTS_DIR)/tt/spec/wake/tt/wake.dat doc/wake_tt.png --label "wake bench, extracted, tt"
	$(PYTHON) scripts/plot_cm_mc.py $(PLOTS_DIR)/mc/spec/cm_mc doc/cm_mc.png
	$(PYTHON) scripts/plot_selftest.py $(PLOTS_DIR)/tt/spec/selftest/tt/selftest.dat doc/selftest.png --label "selftest bench, tt"
	$(PYTHON_EXE) scripts/draw_layout.py

# One transistor-level period of the 1.6 Vpp, 50 kHz sine beside the model's, outside CI
THD_CORNERS := tt ss_hot
THD_DIR := build/thd

thd: rtl $(LAYOUT_GDS) $(MODEL_OSDI) $(PYDEPS)
	rm -rf $(THD_DIR)
	mkdir -p $(THD_DIR)
	@for corner in $(THD_CORNERS); do \
	  echo "$(SIGNOFF) sim model/thd.toml model_thd --corner $$corner"; \
	  $(SIGNOFF) sim model/thd.toml model_thd --corner $$corner --out $(THD_DIR)/$$corner > $(THD_DIR)/$$corner.log 2>&1; \
	  status=$$?; cat $(THD_DIR)/$$corner.log; [ $$status -eq 0 ] || exit $$status; \
	done
	$(PYTHON) scripts/model_thd.py --table $(foreach corner,$(THD_CORNERS),$(THD_DIR)/$(corner).log) > model/thd.md

# Corner crossings and mismatch away from typical, outside CI
JOBS ?= 2
CROSSINGS_CONFIG := corners/crossings.toml
CROSSINGS := ff_1v62_hot ss_1v98_cold ff_cold_rc_high ss_hot_rc_low sf_cold sf_hot fs_cold fs_hot
CROSSING_BENCHES := ota_ac dm_loop cm_loop cm_mc switch_leak comp_os sleep wake selftest
MISMATCH_CORNERS := ss_cold ff_hot
MISMATCH_BENCHES := cm_mc comp_os
MISMATCH_SAMPLES := 30
CROSSINGS_DIR := build/crossings
CROSSING_TIMEOUT ?= 900
MISMATCH_TIMEOUT ?= 1800
empty :=
space := $(empty) $(empty)
comma := ,
join_commas = $(subst $(space),$(comma),$(strip $(1)))

.PHONY: crossings

# run one signoff sim under a time limit, keeping its command, log and exit status
define timed_sim
command="$(SIGNOFF) sim $(CROSSINGS_CONFIG) $(2) -j $(JOBS) --out $(CROSSINGS_DIR)/$(1)"; \
	  echo "$$command"; echo "$$command" > $(CROSSINGS_DIR)/$(1).cmd; \
	  start=$$(date +%s); \
	  timeout $(3) $$command > $(CROSSINGS_DIR)/$(1).log 2>&1; \
	  echo $$? > $(CROSSINGS_DIR)/$(1).rc; \
	  echo "  exit $$(cat $(CROSSINGS_DIR)/$(1).rc) after $$(( $$(date +%s) - start )) s"
endef

# signoff sim exits 1 when a row is missed, and that run is still recorded.
# corner_table.py rejects any other status, a time-out included.
crossings: rtl $(LAYOUT_GDS) $(MODEL_OSDI) $(PYDEPS)
	rm -rf $(CROSSINGS_DIR)
	mkdir -p $(CROSSINGS_DIR)
	@for corner in $(CROSSINGS); do \
	  $(call timed_sim,crossing_$$corner,$(CROSSING_BENCHES) --corner $$corner --samples 0,$(CROSSING_TIMEOUT)); \
	done
	@for corner in $(MISMATCH_CORNERS); do \
	  $(call timed_sim,mismatch_$$corner,$(MISMATCH_BENCHES) --corner $$corner --samples $(MISMATCH_SAMPLES),$(MISMATCH_TIMEOUT)); \
	done
	$(PYTHON) scripts/corner_table.py --config $(CROSSINGS_CONFIG) --runs $(CROSSINGS_DIR) \
	  --crossings $(call join_commas,$(CROSSINGS)) --benches $(call join_commas,$(CROSSING_BENCHES)) \
	  --mismatch $(call join_commas,$(MISMATCH_CORNERS)) --mismatch-benches $(call join_commas,$(MISMATCH_BENCHES)) \
	  --samples $(MISMATCH_SAMPLES) --analysis corners/analysis.md --command "make crossings" --out doc/corners.md

# Sequencer bench, reset test and flow
.PHONY: logic flow

logic:
	tb/logic/run.sh

flow:
	flow/flow.sh

# Routed sequencer on the cell library's transistors, written into tb/ by the flow
.PHONY: seq-spice

seq-spice:
	FLOW_WRITE_NETLIST=1 flow/flow.sh
