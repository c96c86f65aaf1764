# ----------------------------------------------------------------------------
# Makefile  CITOB build, simulation and sign-off
# ----------------------------------------------------------------------------
SIGNOFF ?= signoff
CONFIG  := signoff/citob.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
BUILD   := build

.PHONY: all rtl layout extracted picture curves crossings budget sim check test sweep spectrum clean

all: rtl

# ---- Sequencer for d_cosim and as kit cells ----
# The pd bench simulates the sequencer as sky130_fd_sc_hd cells, so that
# the power-down current counts its leakage. Yosys maps the RTL and
# OpenROAD writes the gate netlist as SPICE with its supply pins.
rtl: $(BUILD)/rtl/citob_seq.vvp $(BUILD)/rtl/citob_seq.spice

$(BUILD)/rtl/citob_seq.vvp: rtl/citob_seq.sv rtl/citob_seq_cosim.sv
	mkdir -p $(dir $@)
	iverilog -g2012 -o $@ $^

$(BUILD)/rtl/citob_seq.spice: rtl/citob_seq.sv scripts/seq_synth.tcl scripts/seq_netlist.tcl
	mkdir -p $(dir $@)
	yosys -q -l $(BUILD)/rtl/synth.log -c scripts/seq_synth.tcl
	openroad -no_init -no_splash -exit scripts/seq_netlist.tcl > $(BUILD)/rtl/netlist.log 2>&1 \
	    || { cat $(BUILD)/rtl/netlist.log; exit 1; }
	@test -s $@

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
# The curve decks gate nothing, so they run from copies of the sign-off
# configurations with their benches added. wrdata into a missing folder
# only warns, so the folder is made fresh and gnuplot fails on a missing
# record. The PNGs are generated and committed with their scripts.
curves: rtl extracted
	rm -rf $(BUILD)/curves
	mkdir -p $(BUILD)/curves
	cat $(CONFIG) benches/curves/curves.toml > $(BUILD)/curves/citob_curves.toml
	cat signoff/citob_schematic.toml benches/curves/curves_schematic.toml \
	    > $(BUILD)/curves/citob_schematic_curves.toml
	$(SIGNOFF) sim $(BUILD)/curves/citob_curves.toml loop_gain noise_density wake_trace \
	    follow_offset_trace mode_trace --corner tt --out $(BUILD)/curves/out -j 2
	$(SIGNOFF) sim $(BUILD)/curves/citob_schematic_curves.toml follow_gm \
	    --corner tt --out $(BUILD)/curves/schematic -j 2
	for plot in doc/curves/*.gp; do gnuplot $$plot || exit 1; done

# ---- Follower step budget ----
# The deck is written from the core's schematic, so that every device of
# the netlist is weighed. It runs on the schematic at tt.
budget: benches/char/follow_step_budget.sp
	mkdir -p $(BUILD)/budget
	cat signoff/citob_schematic.toml benches/char/char_schematic.toml > $(BUILD)/budget/citob_budget.toml
	$(SIGNOFF) sim $(BUILD)/budget/citob_budget.toml follow_step_budget --corner tt \
	    --out $(BUILD)/budget/out -j 1

benches/char/follow_step_budget.sp: circuits/citob_core.spice scripts/step_budget.py
	python3 scripts/step_budget.py $< > $@

# ---- Follower crossings ----
# The follower's shortest benches run once at the skewed crossings of
# process, supply and temperature. Those corners gate nothing, so they are
# appended to copies of the configurations, as the curve benches are.
# signoff sim exits 1 on a missed row, which the record keeps, so the
# target fails only on a run that gave no value or a log that stops early.
# With --at unity=1 the inverting rows of thd print the follower's THD too.
CROSSINGS        := $(BUILD)/crossings
CROSSING_CORNERS := sf_cold,sf_hot,fs_cold,fs_hot
CROSSING_RECORD  := doc/records/crossings.txt

crossings: extracted
	mkdir -p $(CROSSINGS)
	cat signoff/citob_schematic.toml benches/crossings/crossings.toml > $(CROSSINGS)/citob_schematic.toml
	cat $(CONFIG) benches/crossings/crossings.toml > $(CROSSINGS)/citob.toml
	@commit=$$(git rev-parse --short HEAD); \
	git diff --quiet HEAD || commit="$$commit with uncommitted changes"; \
	schematic="$(SIGNOFF) sim $(CROSSINGS)/citob_schematic.toml follow_op --corner $(CROSSING_CORNERS) --samples 0 --out $(CROSSINGS)/schematic -j 2"; \
	extracted="$(SIGNOFF) sim $(CROSSINGS)/citob.toml follow_loop thd --corner $(CROSSING_CORNERS) --at unity=1 --samples 0 --out $(CROSSINGS)/extracted -j 2"; \
	echo "$$schematic"; $$schematic > $(CROSSINGS)/schematic.log 2>&1; \
	echo "$$extracted"; $$extracted > $(CROSSINGS)/extracted.log 2>&1; \
	{ echo "# crossings record of the CITOB follower"; \
	  echo "# made by: make crossings, commit $$commit"; \
	  echo "# corners: benches/crossings/crossings.toml, sf and fs at 1.62 V, -40 C and 85 C, passives typical"; \
	  echo "# the inverting rows of thd (thd, thd_typ, thd_1v4, thd_ff_low) print the follower's THD, since --at unity=1 reaches every row"; \
	  echo "#"; \
	  echo "# follow_op on the schematic:"; \
	  echo "#   $$schematic"; \
	  cat $(CROSSINGS)/schematic.log; \
	  echo "#"; \
	  echo "# follow_loop and thd on the extracted core, UNITY high; signoff's rows say \"on the schematic\" because the other blocks are SPICE"; \
	  echo "#   $$extracted"; \
	  cat $(CROSSINGS)/extracted.log; \
	} > $(CROSSING_RECORD).part
	mv $(CROSSING_RECORD).part $(CROSSING_RECORD)
	@for log in $(CROSSINGS)/schematic.log $(CROSSINGS)/extracted.log; do \
	    if grep -q 'not measured' $$log || ! tail -n 1 $$log | grep -q '^Not a sign-off'; then \
	        echo "crossings: a run failed, see $$log"; exit 1; \
	    fi; \
	done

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
