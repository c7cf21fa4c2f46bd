# harcap

SIGNOFF ?= signoff
PYTHON ?= python3
PDK_ROOT ?= /opt/pdk
export PDK_ROOT
CONFIG := signoff/harcap.toml
CORNER ?= tt
TEMP ?=

# corner name from process and temperature
corner_tt := tt
corner_ss := $(if $(filter 125,$(TEMP)),ss_hot,ss_cold)
corner_ff := ff_hot
corner := $(or $(corner_$(CORNER)),$(error CORNER must be tt, ss or ff))
at_temp := $(if $(TEMP),--at temp=$(TEMP))

COSIM := build/rtl/harcap_seq_cosim.vvp
PYDEPS := build/python.stamp

.PHONY: all rtl sim mc test pytest signoff pending layout extract selftest model clean

all: rtl

# install the Python packages that the scripts and tests import
$(PYDEPS): requirements.txt
	mkdir -p $(dir $@)
	$(PYTHON) -m pip install --no-cache-dir --disable-pip-version-check --root-user-action=ignore -q -r requirements.txt
	touch $@

rtl: $(COSIM)

$(COSIM): rtl/harcap_seq.sv tb/harcap_seq_cosim.sv
	mkdir -p $(dir $@)
	iverilog -g2012 -o $@ tb/harcap_seq_cosim.sv rtl/harcap_seq.sv

sim: rtl $(PYDEPS)
	$(SIGNOFF) sim $(CONFIG) wake --corner $(corner) $(at_temp)

mc:
	$(SIGNOFF) sim $(CONFIG) cm_mc --corner tt --samples 30

pytest: $(PYDEPS)
	$(PYTHON) -m pytest -v tests

# run every configuration whole, then show what stays open
signoff: rtl layout $(PYDEPS)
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

layout:
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc layout/harcap_core.tcl

extract: layout
	$(SIGNOFF) extract signoff/harcap_amp.toml
	$(SIGNOFF) extract signoff/harcap_replica.toml

selftest model:
	@echo "make $@: not built yet, see signoff/pending" >&2
	@exit 1

clean:
	rm -rf build
