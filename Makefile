# ----------------------------------------------------------------------------
# Makefile  CITOB build, simulation and sign-off
# ----------------------------------------------------------------------------
SIGNOFF ?= signoff
CONFIG  := signoff/citob.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
BUILD   := build

.PHONY: all rtl layout extracted picture curves sim check test sweep spectrum clean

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

$(BUILD)/layout/citob_core.gds: layout/citob_core.tcl layout/rows.tcl
	rm -rf $(dir $@)
	mkdir -p $(dir $@)
	magic -dnull -noconsole -rcfile $(MAGIC_RC) $< > $(BUILD)/layout/magic.log 2>&1 </dev/null
	@test -s $@ || { grep -i error $(BUILD)/layout/magic.log; exit 1; }

# ---- Extracted core ----
# signoff extracts the core with Magic, which writes each finger as its own
# transistor: 601 where the schematic has 73 devices. The fingers of each
# device become one instance with a multiplier, which makes the benches
# three times faster (design notes, section 7.6). The citob configuration
# simulates this netlist, and signoff matches it against the schematic
# before every run; citob_core keeps Magic's own.
EXTRACTED := $(BUILD)/extracted/citob_core.spice

extracted: $(EXTRACTED)

$(EXTRACTED): $(BUILD)/layout/citob_core.gds scripts/merge_fingers.tcl
	rm -rf $(dir $@)
	$(SIGNOFF) extract signoff/citob_core.toml citob_core --to $(dir $@)magic
	tclsh scripts/merge_fingers.tcl $(dir $@)magic/citob_core.spice > $@.part
	mv $@.part $@

# ---- Layout picture ----
# The PNG is generated for the datasheet and committed with its script.
PYTHON_EXE ?= python3

picture: doc/citob_core_layout.png

doc/citob_core_layout.png: doc/citob_core_layout.py $(BUILD)/layout/citob_core.gds
	$(PYTHON_EXE) $^ $@

# ---- Datasheet curves ----
# The curve decks gate nothing, so they run from a copy of the sign-off
# configuration with their benches added. wrdata into a missing folder
# only warns, so the folder is made fresh and gnuplot fails on a missing
# record. The PNGs are generated and committed with their scripts.
curves: rtl extracted
	rm -rf $(BUILD)/curves
	mkdir -p $(BUILD)/curves
	cat $(CONFIG) benches/curves/curves.toml > $(BUILD)/curves/citob_curves.toml
	$(SIGNOFF) sim $(BUILD)/curves/citob_curves.toml loop_gain noise_density wake_trace \
	    --corner tt --out $(BUILD)/curves/out -j 2
	for plot in doc/curves/*.gp; do gnuplot $$plot || exit 1; done

# ---- Measurement and netlist tests ----
check:
	tclsh tests/measure_test.tcl
	tclsh tests/merge_test.tcl

# ---- Model records ----
# Too long for CI. The model is fitted at every corner, the transistor
# points are taken, and the results go to doc/records/ with their command.
RECORDS := $(BUILD)/records

# Both are remade on every call, since the fit must match the sources.
.PHONY: $(RECORDS)/fit $(RECORDS)/thd

$(RECORDS)/fit: rtl extracted
	rm -rf $@
	mkdir -p $(RECORDS)
	$(SIGNOFF) sim $(CONFIG) model --out $@ -j 4 > $@.log 2>&1 || true

$(RECORDS)/thd: extracted
	rm -rf $@
	mkdir -p $(RECORDS)
	$(SIGNOFF) sim $(CONFIG) thd --at vpp=1.2,1.4 --samples 0 --out $@ -j 4 > $@.log 2>&1 || true

sweep: $(RECORDS)/fit $(RECORDS)/thd
	tclsh model/sweep.tcl sweep $(RECORDS)/fit/spec/model $(RECORDS)/thd/spec/thd doc/records/sweep.txt

spectrum: $(RECORDS)/fit
	tclsh model/sweep.tcl spectrum $(RECORDS)/fit/spec/model none doc/records/spectrum.txt

# ---- Simulation and sign-off ----
sim: rtl extracted
	$(SIGNOFF) sim $(CONFIG) system --corner tt

# Every configuration is run, so that one failure does not hide another.
# They run side by side, so that the short runs of citob_core and
# citob_schematic fill the cores that the long transients of citob leave
# idle. Each writes its own log, and the logs are printed in order.
LOGS := $(BUILD)/logs

test: rtl layout extracted check
	@mkdir -p $(LOGS); \
	status=0; pids=""; \
	for config in $(CONFIGS); do \
	    $(SIGNOFF) run $$config > $(LOGS)/$$(basename $$config .toml).log 2>&1 & \
	    pids="$$pids $$!"; \
	done; \
	for pid in $$pids; do \
	    wait $$pid || status=1; \
	done; \
	for config in $(CONFIGS); do \
	    cat $(LOGS)/$$(basename $$config .toml).log; \
	done; \
	exit $$status

clean:
	rm -rf $(BUILD)
