# ----------------------------------------------------------------------------
# Makefile  CITOB build, simulation and sign-off
# ----------------------------------------------------------------------------
SIGNOFF ?= signoff
CONFIG  := signoff/citob.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
BUILD   := build

.PHONY: all rtl layout picture sim test clean

all: rtl

# ---- Sequencer for d_cosim ----
rtl: $(BUILD)/rtl/citob_seq.vvp

$(BUILD)/rtl/citob_seq.vvp: rtl/citob_seq.sv rtl/citob_seq_cosim.sv
	mkdir -p $(dir $@)
	iverilog -g2012 -o $@ $^

# ---- Core layout ----
# Magic writes the generated devices as subcells beside the top cell, so the
# whole folder is rebuilt. It exits 0 even when the script stops early.
MAGIC_RC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

layout: $(BUILD)/layout/citob_core.gds

$(BUILD)/layout/citob_core.gds: layout/citob_core.tcl
	rm -rf $(dir $@)
	mkdir -p $(dir $@)
	magic -dnull -noconsole -rcfile $(MAGIC_RC) $< > $(BUILD)/layout/magic.log 2>&1 </dev/null
	@test -s $@ || { grep -i error $(BUILD)/layout/magic.log; exit 1; }

# ---- Layout picture ----
# The PNG is generated for the datasheet and committed with its script.
PYTHON_EXE ?= python3

picture: doc/citob_core_layout.png

doc/citob_core_layout.png: doc/citob_core_layout.py $(BUILD)/layout/citob_core.gds
	$(PYTHON_EXE) $^ $@

# ---- Simulation and sign-off ----
sim: rtl
	$(SIGNOFF) sim $(CONFIG) system --corner tt

# Every configuration is run, so that one failure does not hide another.
test: rtl layout
	@status=0; \
	for config in $(CONFIGS); do \
	    $(SIGNOFF) run $$config || status=1; \
	done; \
	exit $$status

clean:
	rm -rf $(BUILD)
